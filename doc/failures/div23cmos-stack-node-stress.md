# Floating stack node in div23_cmos puts 1.5 to 1.7 V across a thin-oxide device

The divider bench's sg13_lv stress figure names XGMP1 of cell 3 (div23_cmos) at every corner run:
1.679 V at tt and 1.508 V at slow, from drain to source (`signoff sim signoff/scarlo.toml divider`,
commit 6fedee3, schematic). The cell is on vdd and was not changed.

Cause, from a hand run of the slow deck. The end-of-cycle gate is a three-high PMOS stack, vdd,
XGMP0 (modinb), gm_0, XGMP1 (q), gm_1, XGMP2 (hold), d2. While the chain runs, hold is at 0 V, so XGMP2
cannot pull gm_1 below its threshold, and with q high gm_1 is cut off on both sides. Gate coupling
then pushes it to -0.28 V (down to -0.61 V in the run), and when modinb lets gm_0 rise to vdd,
XGMP1 has vdd plus that much from drain to source.

Not fixed yet. The stack needs its internal nodes bounded, for example the static hold device placed
at the vdd end where its node stays at vdd, or the node given a path to the rail, and the same check
on the cell's other stacks.
