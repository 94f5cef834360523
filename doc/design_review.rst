Design review
=============

The plan was reviewed before design work started by reviewers who saw only the specification and the
plan. Each finding below was worked through by hand or with small numerical models of the loop; the fixes
are part of the plan the circuits and logic are built to. The last column names the run that covers the
finding, or the run that will once it exists.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Band search on 64-cycle counts (56.6 MHz a count) ends one band off at N = 29.023 for 9% of window
       phases, out of the varactor's reach, and retries for ever because cal_fail only looked at bands 0
       and 31.
     - serious
     - 256-cycle counts (14.2 MHz a count), last two bands compared, search aimed at the channel or chirp
       centre, cal_fail whenever the final count is out of the band's reach.
     - next: model bench (search over a grid of N with seeded window phases at every corner)
   * - DR2
     - A gain-trim step of 1/8 needs about 1 ns of phase error, saturates the TDC for about 500 cycles,
       trips loss of lock after 16 and restarts the trim for ever.
     - serious
     - Step of 1/128 with 4.5 us settling and 256-cycle averages; loss of lock armed only in tracking.
     - next: model bench (trim at oscillator gain x0.5, x1, x2 with loss of lock armed) and logic bench
   * - DR3
     - At N = 29.92 a trim step of +1/8 wraps the fraction or asks the chain for modulus 32.
     - serious
     - Trim steps point toward the range centre; the modulus is asserted to stay within 27 to 31.
     - MASH range check in the logic and tb/mash_test at N = 28.8 and 29.92; next: model and logic
       benches with the trim at N = 28.8, 29.875 and 29.92
   * - DR4
     - With the 0.6 V reference filtered below 100 kHz, vreg is 0.41 V 0.5 us after reset, the first
       count reads 0 or the div_clk handshake hangs with neither lock nor cal_fail.
     - serious
     - Filter resistor shorted while bias_rst is high; the sequencer waits for vreg_ok and div_clk
       activity; every div_clk handshake has a ref_clk timeout that sets cal_fail.
     - startup bench (bias and regulator from a 1 us supply ramp, every corner; the oscillator and
       divider are not in it yet, so the first div_clk edge is not measured); next: logic bench case
       with div_clk stopped
   * - DR5
     - Acquisition from a start up to 25 MHz off with 4 ns of phase error and gain x0.5 saturates the TDC
       for 600 to 1300 cycles and takes 47 us.
     - serious
     - Integrator preset from the final count, divider held and released on a ref_clk edge, acquisition
       at the first trim point; budget 31.8 us.
     - next: model bench (cold start at gain x0.5 to x2, both count phases, start phase up to 4 ns)
   * - DR6
     - The trim corrected only the oscillator gain; loop gain also scales with 1/N, which puts the
       bandwidth at 1.21 to 1.23 MHz at N = 28.8.
     - serious
     - g = (K_nominal / K_measured) x (N / 29.4).
     - loop bench sets g this way from its own oscillator runs; next: model bench at N = 28.8 and 29.92
   * - DR7
     - The loop was designed for two cycles of delay; the timing gives three plus the DAC pole, and the
       bandwidth reaches 1.24 to 1.27 MHz at gain x1.15.
     - serious
     - Gains redesigned for three cycles and the DAC pole (Kp 13.9 kHz/ps, zero 0.15 MHz).
     - logic pipeline (tb/loop_filter_test); loop bench transistor run (correction_sign); next: model
       bench
   * - DR8
     - A plain MOS varactor's slope varies 3.4 times over the DAC span, so loop gain over a 400-code
       chirp falls to 0.76 and the ramp error passes full scale.
     - serious
     - Varactor in four units on staggered biases, trim at the chirp centre, ramp feed-forward.
     - vco bench (slope_ratio_400 at every corner); next: model bench chirp at the worst placement
   * - DR9
     - The transistor loop is about 560k points for 3 us, 15 to 30 minutes a corner, and the loop command
       also refitted the whole model under the same time-out.
     - minor
     - Time the run first, print the command's CPU time, and fall back to the two-run scheme past 30
       minutes a corner.
     - loop bench (whole_run_minutes, cpu_minutes at every corner)

Cases from the second review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - The first gain-trim average can start before acquisition has settled when the preset leaves the
       loop 14 MHz off, so the measured oscillator gain is wrong by up to 11%.
     - serious
     - Start the first average 4.5 us after the TDC leaves saturation; sweep the start frequency and count
       phase in the lock-time run.
     - not built yet (gain trim); listed in signoff/pending
   * - R2.2
     - At N = 29 exactly the MASH, entered from calibration with a kept state, can sit on a short cycle
       and make a 0.98 MHz tone of about 3 ps rms.
     - serious
     - Both accumulators are cleared and the dither stopped while the fraction is zero; the MASH jitter
       term is to be computed from the simulated modulus sequence.
     - tb/mash_test.sv (integer channels entered from 29 + 2/256 and 28 + 1/256: 16450 and 24382 of
       65536 moduli were off before the fix, none after); the jitter term waits for the model bench
       (listed in signoff/pending)
   * - R2.3
     - Stepping N back to the chirp start saturates the TDC, trips loss of lock and restarts the band
       search on every chirp.
     - serious
     - Return along a ramp of bounded slope with the same feed-forward; a logic case with several chirps
       that must keep lock and band.
     - not built yet (chirp ramp); listed in signoff/pending
   * - R2.4
     - A trim step of ten DAC codes makes one DNL error of the ladder's major carry a 10% gain error.
     - serious
     - Trim step of 1/32 or more with its nominal code change added to the integrator; the model gets the
       DAC's mismatched transfer curve.
     - not built yet (gain trim); listed in signoff/pending
   * - R2.5
     - While div_hold stops the divider, reference edges set UP and nothing clears it; an early first
       divider edge then costs a whole cycle.
     - serious
     - The PFD has a reset (pfd_rst) that follows div_hold and is released on the reference's falling
       edge after the divider is released, before its first edge. The TDC integrator is reset by the
       same signal, so it starts from zero charge.
     - pfd reset port and pfd_rst in the logic; the loop bench starts every run through this release
   * - R3.1
     - The designed loop, with three cycles of delay and the zero at 0.15 MHz, still shows 21 ps of a
       200 ps phase step 1.5 us after the step (model/loop_step.py), so the first of four windows ending
       2.0 us after the step reads 20.3 ps on a loop that works exactly as designed.
     - minor
     - The loop bench runs 0.2 us before the step and 4.0 us after it, where the designed response is
       1.3 ps at most in the last four windows. The MASH's own phase error still moves each 16-cycle
       mean: at N = 29.6 the largest of four window means of an ideal dithered MASH 1-1 has a median of
       9.4 ps and reaches 16.2 ps (model/loop_step.py).
     - loop bench (phase_error_ps); model/loop_step.py
