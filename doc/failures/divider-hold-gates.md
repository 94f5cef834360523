# Hold switch gates too slow

The first hold gates in div23_cml were two thick-oxide stages on vreg, driven from the vdd-level hold. In
the tt hand run of the chain the switch gates fell 430 ps (1.7 oscillator cycles at 4 GHz) after the
hold pin, and the gates of different latches fell up to 110 ps apart, so the latches of one cell were not
released in the same clock phase.

The thick-oxide PMOS of the first stage sees only 1.2 V of gate drive and 0.45 um of length. Each gate
now has a thin-oxide NAND on vdd followed by one thick-oxide inverter on vreg, every path the same. The
switch gates then fall 220 ps after the hold pin, all within 5 ps of each other.
