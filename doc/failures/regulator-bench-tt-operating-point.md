# Regulator bench lost its operating point at tt after the clock bias repair

The regulator bench loads vreg with the oscillator, both CML divider cells, cmos_to_cml and the output
buffer. After div23_cml's clock bias chain went to 200 uA and its clamps to 12 um (9358683), a hand run at
tt on b82bbdf (`signoff sim signoff/scarlo.toml regulator --corner tt`, schematic) found no operating
point: dynamic and true gmin stepping, source stepping and the transient operating point all failed, and
every analysis after it failed too. Before the change the same bench solved at tt from nothing (f7ebfbf).
At slow the deck still solves at the blocks' load and at 20 mA (34.8 and 31.6 dB at 1 MHz, phase margin
64.9 and 70.1 degrees, dropout 16.2 and 26.6 mV), but not with no load. At fast it solves from the guesses
that benches/nodesets.py wrote on the repaired circuits (194e854): 43.2 / 43.5 / 25.5 dB at the blocks'
load (15.5 mA) / 20 mA / no load, phase margin 55.5 / 53.6 / 104.5 degrees, and no dropout figure
because the sweep fails at its first point.

Tried. The guess script at tt solved with 1 Mohm on every node and then failed at 1.5 Mohm, and there is
no earlier tt file to fall back on.

Open. The loop bench's decks, which hold the same blocks, still reach their operating points through their
own fall-backs. The regulator bench at tt and the no-load case at slow need guesses of their own or a
gentler start, and the bench stays out of CI, where no row reads it.
