# Transistor runs at slow start one oscillator cycle late

A hand run of the loop bench at slow on commit 2430735 (`signoff sim signoff/scarlo.toml loop --corner slow`,
schematic, whole IP) withheld count_errors and correction_sign: both transistor runs started with a mean
divider offset of +281.1 ps before the step, against the 50 ps allowed. The first divider edge came
281.3 ps (one oscillator cycle at 3.6 GHz) later than the reduced deck's release run had it, so the whole
MASH pattern sat one cycle late, the TDC ran near its full scale and the correction came out at 0.230 MHz
against 0.323 MHz from the linear loop. model_error_pct then read 28.5% from that correction.

Cause. Since cell 2's clock clamps moved to the running clock's levels, the divider's first period after a
release depends on where the oscillator's edge falls at the release: -0.1 to +0.9 cycles long at slow
(divider bench, 3e292ca). The reduced deck and the whole IP release the divider at nearly, not exactly, the
same oscillator phase, and at slow they now fall on either side of that boundary. The same runs before the
divider's repair were within 0.3 ps of each other, because the first period was long by the same amount
in both.

Not fixed yet. Either the release must fall at a phase of the oscillator that leaves the first period
whole (for example a release retimed to the oscillator in cell 1), or the bench must take the first edge
from a deck that shares the whole IP's oscillator phase at the release.

Fix. The transistor runs are now aligned on the whole IP's own first divider edge. A short run of their
own deck, aligned by the reduced deck's edge and stopped 1.25 reference periods after the release, gives
that edge, and the reference advance is set from it. The deck is the runs' own up to there, so the
edge carries over exactly. Hand runs of the loop bench on aac5776 (schematic) give:

| Corner | Reduced deck's first offset (ps) | Whole IP's (ps) | Start offset before the step (ps) | Alignment error (ps) |
| --- | --- | --- | --- | --- |
| tt | -99.7 | -84.8 | +1.0 | 0.0 |
| slow | -7.4 | +273.9 | -0.2 | 0.2 |
| fast | -157.4 | -143.4 | +0.5 | 0.0 |

With the runs started in lock, slow gives count_errors 0 and correction_sign 1 (0.264 MHz against
0.304 MHz from the model). The short runs cost 3.7 / 5.5 / 4.2 CPU minutes with the settling deck's
first run beside them.
