# Transistor pair corrected less than the linear loop

The transistor pair's correction was 0.888, 0.819 and 0.956 of the linear loop's at tt, slow and fast
(local CI run of 2c94a20), and the linear figure then used a loop gain of 1. A start shifted by 10 ps or
either MASH start moved the model's correction by only 3 to 7%, so neither explained it. Over six periods
a gain shortfall and about a third of a cycle of extra delay look alike.

Runs. The release run now moves the tuning pins by 32 codes on the first rising reference edge after the
step's edge and reads the whole IP's oscillator over each reference period after it. The advanced
transistor run saves the comparators' strobe and the code bits. A hand run of the loop bench at tt on
24f5384 (schematic, six cycles after the code step) gave:

| Cycle after the code step | 0 | 1 | 2 | 3 | 4 | 5 |
| --- | --- | --- | --- | --- | --- | --- |
| Whole IP's oscillator (kHz/LSB) | 22.1 | 54.8 | 70.8 | 79.5 | 81.9 | 82.6 |
| Share of the table's 91.3 kHz/LSB after the DAC pole (16.8 MHz) | 0.75 | 0.85 | 0.89 | 0.92 | 0.92 | 0.91 |

From cycle 3 on the step is a steady 0.91 to 0.92 of the fitted table's, so the shortfall is gain, not
delay. The first cycles come a little later than the DAC pole alone gives, which is a small delay beside
it. The TDC's code settles at most 0.55 ns after the strobe's falling edge and 3.0 ns before the
rising reference edge that registers it, so it adds no cycle. The linear loop at the corner's fitted loop
gain (x0.951) gives 0.330 MHz for 100 ps against the pair's 0.299 MHz (0.907), and with the cycle-by-cycle
answer of the whole IP's oscillator it gave 0.281 MHz (1.065). The bench's present form takes the gain
ratio from cycles 2 and 3 of a four-cycle step (0.904 from the same steps) as a loop gain, which gives
0.298 MHz (1.003) when recomputed from that run's printed figures, and the model with the whole IP's gain gave 0.302 MHz (1.2% from the pair) in the
same run.

Cause. The fitted table comes from the model bench's oscillator runs, with stand-in loads, an ideal vreg
and ngspice's trtol of 7, where the whole IP runs on the regulator's own vreg with the divider running and
at trtol 1 (doc/failures/loop-start-bounds.md). Which of these takes the 9% is not separated.

Fix. The gain trim measures the oscillator's gain itself, so a calibrated loop trims this out, and the
bandwidth rows, which come from trimmed loops, do not move. The transistor runs start from a gain word set
from the table and keep the shortfall. The bench now prints whole_oscillator_gain_ratio from cycles 2
and 3 of a four-cycle code step (each cycle costs about 1.5 CPU minutes), the linear loop with and without
it, and holds the pair's correction within 10% of the latter (check only). The model's runs against the
transistor pair take the whole IP's gain at the preset band, and its runs against the settling run keep
the table, as the settling run's behavioural oscillator does.

In the local run of .ci/run on c53b22b the present form gave whole_oscillator_gain_ratio 0.904 / 0.879 /
0.847 at tt / slow / fast, and the pair corrected 1.004 / 0.930 / 1.112 of the linear loop with that
gain. At tt and slow the gain explains the correction within 7%. At fast it explains 11% too much, so
the four-cycle step there reads the whole IP's oscillator low, or the pair's correction is high; which of
the two is not separated, and the check stays printed only.
