# Settling run slower than the fitted loop

The first loop bench run with the new tail check (`signoff sim signoff/scarlo.toml loop --corner tt` on
commit 853c2ff, N = 29.625, 100 ps step on rising edge 4, schematic with behavioural oscillator and
divider) failed. Its judged 16-cycle means were -11.81, -11.30, -10.61 and -9.92 ps, where the fitted
linear loop gives -3.98, -2.43, -0.95 and +0.40 ps over the same windows. The MASH pattern at 5/8 repeats
inside every window, so its spread is 0 and the allowance stays at 2 ps, against a difference of 10.3 ps.
The run's means also rose by only 1.9 ps over the judged windows (5.0 ps/us) against the loop's 4.4 ps
(11.4 ps/us). No oscillator event was lost: every divider period held its modulus to within 0.004
cycles of the fitted table integrated over vtune.

The whole response shows the same. The run's 16-cycle means after the step were 104.8, 72.3, 41.4, 19.3,
5.0, -3.9, -9.2, -12.1, -13.5 and -13.7 ps, the linear loop's 94.0, 63.3, 34.9, 15.7, 3.8, -3.2, -6.8,
-8.2, -8.2 and -7.4 ps. So the run pulls the step in more slowly and undershoots further. The real-number
model sides with the linear loop (peak 91.4 against 115.7 ps, 20% settling at 484 against 532 ns), so
model_error_pct came out at 21.0, from the peak.

The linear loop was set up as the bench sets it: 87.9 kHz/LSB from the behavioural oscillator's table at
the preset, gain word 1022, TDC gain 0.971 and offset -7.9 ps from the typical parameter file, DAC pole
16.8 MHz with the bank's load. A coarse least-squares fit of the linear loop to the run's means lands
near 0.7 of that loop gain and still leaves 4.6 ps rms, so a gain error alone does not explain it. The
real-number model has a sigma-delta TDC of its own and still agrees with the linear loop, so we look for
the difference in what the settling run has as transistors (reference buffer, TDC, tuning DAC) or in its
oscillator table. The table bends at the preset (116.7 kHz/LSB below it, 87.9 above), because its middle
point comes from the release run at another time step, and the loop works across the bend. That is not
the cause. The same settling deck with a straight table through the middle point at the secant gain
(100.95 kHz/LSB, loop gain 0.971), in a separate run with the reference moved by 248 ps to keep the alignment,
gave judged means of -10.41, -9.81, -9.48 and -8.82 ps against the loop's -1.40, -0.04, +1.18 and
+2.25 ps (11.1 ps apart), and a rise of 1.5 against 3.7 ps. Its early means follow the loop within a few
ps (66.4 against 58.5, 12.1 against 9.9, -6.2 against -5.2 ps), and only the tail stays near -10 ps while
the loop heads for +8 ps. The likely cause left is the TDC in the loop. Its gain and offset in that run were the
typical file's, and the TDC bench and the model bench's TDC deck disagree on the offset (+3.2 against
-8.7 ps at tt), so one of them drives the detector unlike the loop.

The loop bench has since changed: the settling deck's table is the block runs' fitted tank with no
point from the release run, and the TDC's gain and offset are the corner's own. The run has not been
repeated with them. Nothing is fixed yet. The bench fails on this check, and lock_typical,
lock_corners and model_agreement have no value until the run and the fit agree.

The local run of .ci/run on a clean clone of d6eb739 (N = 28.875, the corner's own parameter file, TDC
decks driving div through cml_to_cmos) repeated the check at every corner:

| Corner | Run's judged means (ps) | Fitted loop's (ps) | Difference, allowed 2 ps | Decay, run / loop (ps/us) |
| --- | --- | --- | --- | --- |
| tt | -18.79 -16.40 -15.03 -13.13 | -15.57 -13.99 -12.58 -11.33 | 3.22 | 14.3 / 11.1 |
| slow | -21.14 -19.00 -17.11 -15.94 | -11.16 -9.72 -8.44 -7.32 | 9.98 | 13.7 / 10.0 |
| fast | -12.43 -11.83 -11.01 -10.14 | -13.67 -12.19 -10.87 -9.72 | 1.24 | 6.0 / 10.3 |

So tt is now near the bound and fast within it, while slow still sits 10 ps off, with a higher peak
(126.6 against the model's 93.9 ps). Two differences between the settling deck and the decks the fit
comes from are left to try. The settling deck drives div_clk through an inverter sized as the divider's
output stage, where the TDC decks now use cml_to_cmos, and the PFD's reading moves by several ps with
the edge it is given. The settling deck also keeps the 100 Mohm node shunt, which lifted vref by 9 mV and
vreg by 24 mV in the reduced deck (doc/failures/loop-reduced-deck-shunt.md) and so moves the TDC's and
the tuning DAC's currents against the fit.

Cause and fix. Hand runs of the loop bench at tt and slow after the TDC's fit moved onto the bias cell
and the settling deck's shunt to 10 Gohm (doc/failures/tdc-fit-bias-and-shunt.md) brought the slow tail
from 10.0 to 3.1 ps off and left tt at 2.8 ps off. What remained was the settling run's own start. Its
alignment from the behavioural divider's first edge leaves the mean offset over the MASH pattern at
+17.0 ps (slow) and +9.9 ps (tt) before the step, while the linear loop started at zero, and the decay of
that start is the rest of the difference. A least-squares fit of the linear loop to the slow run's
16-cycle means lands at the run's gain within 3%, its zero within 1 ps and a start of +17.5 ps. Held
against the fitted loop started at the run's measured offset, the same slow run's tail is 1.5 ps off
(2.2 ps at tt). The bench now measures that start from the run's edges before the step, prints it, and
starts the linear loop and the model's settling case there. The settling deck also drives div_clk
through cml_to_cmos from a copy of cell 2's output, as the decks that fit the TDC do, instead of an
inverter sized like its output stage.

The same check after the PFD's second stage shrank (doc/failures/tdc-pfd-edge-rate-offset.md), the
bias cell's and the divider's repairs were merged (hand runs of the loop bench: tt on ebdb7f2, slow on
2430735) moved the other way: at tt the run's means (-16.06 to -10.75 ps) sit 2.78 ps above the loop's
fitted on the pattern (-18.42 to -13.54 ps), and at slow 3.09 ps below it. Before those merges the same
bench gave 0.85 ps at tt and 1.04 ps at slow. So the fit and the run now agree only to about 3 ps, and
the sign of the difference moves with circuit changes that shift the TDC's zero by a few ps. A likely
reason, not yet checked, is that a first-order modulator driven by a pattern that repeats every eight
cycles has a mean transfer with small steps, so a straight line through three mean offsets 150 ps apart
misses the local zero by up to a few ps. A fit on finer offsets about the settled point would show it.

The fast run of the same set (ebdb7f2) shows a fault of the pattern fit itself: its tail is 9.62 ps
above the loop fitted on the pattern. The pattern swings from about -230 to +290 ps about its mean after
the first period, so the decks at mean offsets of -150 and +150 ps reach -380 and +440 ps, past the TDC's
350 ps full scale, and the straight line through them no longer gives the gain and zero about the
settled point. The fit needs mean offsets that keep the whole pattern inside full scale (about -50, 0
and +50 ps). Not yet repaired.

Further hand runs after the local CI run of 29e9072, on its files, show a second fault of the pattern fit.
Its pattern has its mean taken out over the first sixteen periods, which hold the first period's
transient (the edge after the release sits about 400 ps late), while the TDC decks read from 24 ns on.
So the decks' real mean offsets over their windows are about 78 ps below the ones asked for: -228,
-78 and +72 ps instead of -150, 0 and +150 ps. Asked for -50, 0 and +50 ps (really -128, -78 and -28 ps),
the pattern fit puts the TDC's zero at -1.6 ps at tt and -4.9 ps at fast. Fitting the linear loop's gain
and zero to the CI run's own 16-cycle means, started at the measured offset, gives a zero of -4.0 ps at
slow and +0.5 ps at fast (1.5 and 4.4 ps rms), where the TDC decks at fixed offsets give -4.0 and
-0.7 ps, so the fixed-offset fit is the closer one at both; at tt no such fit comes within 4.8 ps rms.
The next attempt centres the pattern on its repeating part and keeps the whole pattern inside full
scale, and compares both fits with the runs at every corner before choosing.

Both fits were then held against the settling runs of the local CI run of 29e9072 at every corner, by
recomputing the linear loop from each run's saved offsets with only the TDC's gain and offset changed.
The fit at three fixed offsets came within 1.38 / 0.88 / 0.49 ps (tt / slow / fast) of the judged means,
the fit on the MASH pattern 2.79 / 3.08 / 9.61 ps. A zero fitted to each run's own tail lands within
0.9, 0.6 and 0.2 ps of the fixed-offset fit's. So the pattern fit was removed, and the linear loop and the
model take the corner's own fit at fixed offsets, as the model bench does. The pattern fit was wrong
for the reasons above. Why the fixed-offset fit and the pattern fit disagreed by several ps before the
PFD's repair, when the pattern fit was the closer one, was not examined further.

Result, hand runs of the loop bench on aac5776 (schematic, settling run with the behavioural oscillator
and divider fitted at the corner):

| Corner | Run's judged means (ps) | Fitted loop's (ps) | Difference, allowed 2 ps | phase_error_ps | model_error_pct |
| --- | --- | --- | --- | --- | --- |
| tt | -16.06 -13.98 -12.23 -10.75 | -14.69 -13.01 -11.50 -10.16 | 1.38 | 16.06 | 14.3 |
| slow | -16.19 -14.59 -13.36 -11.81 | -15.67 -13.98 -12.48 -11.17 | 0.88 | 16.19 | 15.1 |
| fast | -10.86 -9.78 -7.94 -7.20 | -11.31 -9.79 -8.43 -7.24 | 0.49 | 10.86 | 6.9 |

The run's decay over the judged windows is 13.8 / 11.2 / 10.0 ps/us against the loop's 11.8 / 11.7 /
10.6 ps/us.
