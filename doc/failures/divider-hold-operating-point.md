# Operating point of the held divider

After the hold devices went into div23_cmos, the divider bench's operating point failed at tt (gmin and
source stepping gave up, then "Transient op failed, timestep too small" in the bias cell), first with hold
low and again, after the bench started held, once cell 2's clock clamp was added. With hold high the
keeper rails of the CMOS cells are cut, and the clamped clock gates and stack nodes of the held latches
have no DC path apart from off transistors.

The bench now starts with the chain held, as the sequencer starts it, with nodesets on the bias core and
ngspice's rshunt of 100 Mohm on every node and gmin of 1e-9 S. With these the operating point of the
whole bench converges at tt and at fast (1 Gohm and 1e-10 S were enough for the divider alone, not with
the oscillator).

At slow (ss, 125 C, 1.14 V) the bench's operating point still fails: gmin and source stepping give up and
the transient operating point does not finish in 200 s, with singular-matrix warnings on the bank
switches' internal nodes and on cell 2's clamped clock gate. Dropping the nodesets, taking the whole tt
operating point as nodesets and switching to KLU all failed, rshunt of 10 Mohm had not converged after
three minutes, and the bench with cell 2's clamp tied off failed the same way. The divider with the bias cell alone (ideal clock) converges at slow. This
is open; other decks that include the divider and hold it at their operating point may meet it too.
