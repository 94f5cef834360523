# Transistor runs start 0.58 to 0.64 MHz off the channel

The loop bench now checks the transistor runs' start before the step: vreg within 5 mV of the regulator's
own output, the divider's mean offset over the MASH pattern within 50 ps and the oscillator's mean
frequency within 0.5 MHz of the channel. In the local run of .ci/run on a clean clone of d6eb739
(schematic, whole IP) both runs missed it at tt and slow, and the bench withheld count_errors and
correction_sign there:

| Corner | vreg before the step, against its own (V) | Mean offset (ps) | Frequency error (MHz) |
| --- | --- | --- | --- |
| tt | 1.5027 against 1.4998 | +13.2 | -0.576 |
| slow | 1.5110 against 1.5050 | -4.4 | -0.642 |

The counted set was 27, 28, 29 and 30 at both corners, and the correction had the right sign (0.352 and
0.295 MHz for the 100 ps step against 0.347 and 0.323 MHz from the linear loop), but the rows read no
figure while the start is out of bounds.

Cause, as far as the run shows. The code is moved by the release run's frequency with the divider running
(-25 codes at tt), which leaves about +0.06 MHz by the fitted slope, so most of the -0.58 MHz comes after
the operating point. The frequency is averaged over the two or three divider periods before the step, and
in those the loop's proportional path still answers the first edges' offsets and the MASH pattern, which
the plan puts at up to 0.44 MHz a period by itself. vreg also rises by 3 to 6 mV from the operating point
once the divider and the logic run, so the regulator's output with the chain running is not the one the
reduced deck's operating point gives.

Not fixed yet. The start frequency needs either a preset that takes out the running chain's share (a
short run of the whole IP before the pair, at the cost of its CPU minutes), or a start measured over a
whole MASH pattern, and vreg's reference should be the reduced deck's running value, not its operating
point.
