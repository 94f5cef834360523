# Loop bench's settling run with the tuning reference in

With tune_reference in the IP (branch work-issue14 at 429c043: the tuning DAC's ladder, the varactor
biases and the bank switches' gates on vtref, bias_rst held 192 cycles), the loop bench at slow failed
three of its own checks in the local run of .ci/run on that commit, and at tt and fast the settling one:

- The whole IP's first divider edge after the release came +3.81 oscillator cycles from the model's
  (allowed -0.5 to +1.5; it was +1.42 on c53b22b), so count_errors and correction_sign were withheld.
  The whole IP's first offset was +827.3 ps before the alignment, against -9.8 ps in the reduced deck.
- The settling run did not settle like the fitted loop: its last four 16-cycle means were -11.50,
  -11.23, -11.32 and -11.08 ps against the linear loop's -9.44 to -4.56 ps (tail 6.53 ps, 2 ps
  allowed), and they decayed by 0.34 ps against 4.88 ps, so phase_error_ps was withheld.
- model_error_pct rose to 30.9% (settling time 596 ns against the model's 412 ns; peak 115.5 against
  87.3 ps).

At tt the same run passed its first-edge check (+0.41 cycles) and counted every period right
(count_errors 0, correction 0.320 MHz, 0.968 of the linear loop), but the settling run failed the same
way: last means -13.31 to -11.13 ps against the linear loop's -12.73 to -8.29 ps (tail 2.84 ps), decay
2.26 against 4.44 ps, settling time 508 against the model's 364 ns, model_error_pct 28.3%. At fast the
first edge (+0.69 cycles) and the count (0, correction 0.359 MHz, 1.010 of the linear loop) passed and
the settling run failed again (tail 3.43 ps, decay 0.75 against 4.30 ps, model_error_pct 32.6%); the
whole IP's operating point there took 19.9 CPU minutes and the bench 105.

At slow the correction itself agreed with the linear loop (0.288 MHz against 0.288 MHz at the fitted loop gain).
A settling run that holds a constant offset while the linear loop decays points at something that moves
the oscillator slowly during the 2 us run. The tuning reference's servo has a bandwidth near 35 kHz, and
the settling deck runs it from an ideal vreg, so a vtref that is not at its own operating point at the
start would drift through the whole run; the late first edge points at the release state as well. Neither
is confirmed yet. One more hint: in that settling run v(vtune) sits at 233.5 to 233.7 mV from 1.25 us to
the end while the mean offset stays near -11 ps. A type-II loop holds a constant offset only while its
integrator keeps moving the code, so the code moved while vtune did not, which is what a drifting vtref
under the DAC would give. The settling run does not save v(vtref), so this is not confirmed either. The tuning reference and the spur benches stay off main until the loop bench passes at
every corner with them.
