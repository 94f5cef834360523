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
     - logic bench cases search_phase_a, search_phase_b and failed_search; model bench lock cases at
       N = 28.8 and 29.92 over three seeded count and start phases at every corner. A grid of N with
       29.023 and 29.84 is not run yet.
   * - DR2
     - A gain-trim step of 1/8 needs about 1 ns of phase error, saturates the TDC for about 500 cycles,
       trips loss of lock after 16 and restarts the trim for ever.
     - serious
     - Step of 1/32 (the second review's R2.4) with its code change fed forward, first average 4.5 us
       after the TDC last left saturation, 256-cycle averages; loss of lock armed only in tracking.
     - logic bench cases trim_gain_half and trim_gain_double (oscillator gain x0.5 and x2) and the
       cold starts at x1; the planted fault loss_of_lock_armed_in_calibration fails the logic bench
   * - DR3
     - At N = 29.92 a trim step of +1/8 wraps the fraction or asks the chain for modulus 32.
     - serious
     - Trim steps point toward the range centre; the modulus is asserted to stay within 27 to 31.
     - MASH range check in the logic and tb/mash_test at N = 28.8 and 29.92; logic bench cases
       lock_28_8 and lock_29_92 and model bench lock cases at 28.8 and 29.92 run the trim there; 29.875
       is not run
   * - DR4
     - With the 0.6 V reference filtered below 100 kHz, vreg is 0.41 V 0.5 us after reset, the first
       count reads 0 or the div_clk handshake hangs with neither lock nor cal_fail.
     - serious
     - Filter resistor shorted while bias_rst is high; the sequencer waits for vreg_ok and div_clk
       activity; every div_clk handshake has a ref_clk timeout that sets cal_fail.
     - startup bench (bias and regulator from a 1 us supply ramp, every corner; the oscillator and
       divider are not in it yet, so the first div_clk edge is not measured); logic bench cases
       div_clk_stopped and vreg_ok_late
   * - DR5
     - Acquisition from a start up to 25 MHz off with 4 ns of phase error and gain x0.5 saturates the TDC
       for 600 to 1300 cycles and takes 47 us.
     - serious
     - Integrator preset from the final count, divider held and released on a ref_clk edge, acquisition
       at the first trim point; budget 31.8 us.
     - model bench lock cases (worst lock time and longest saturated run over seeds at every corner);
       logic bench cold starts at gain x0.5, x1 and x2 at typical parameters
   * - DR6
     - The trim corrected only the oscillator gain; loop gain also scales with 1/N, which puts the
       bandwidth at 1.21 to 1.23 MHz at N = 28.8.
     - serious
     - g = (K_nominal / K_measured) x (N / 29.4).
     - loop bench sets g this way from its own oscillator runs; model bench bandwidth at N = 28.8, 29.4
       and 29.92 after trim
   * - DR7
     - The loop was designed for two cycles of delay; the timing gives three plus the DAC pole, and the
       bandwidth reaches 1.24 to 1.27 MHz at gain x1.15.
     - serious
     - Gains redesigned for three cycles and the DAC pole (zero 0.15 MHz), and re-centred to 7.05 LSB a
       unit (14.1 kHz/ps) once the model bench had measured the DAC's pole with the bank's load.
     - logic pipeline (tb/loop_filter_test); loop bench transistor runs (correction_sign); model bench
       bandwidth_min_mhz, bandwidth_max_mhz and peaking_db
   * - DR8
     - A plain MOS varactor's slope varies 3.4 times over the DAC span, so loop gain over a 400-code
       chirp falls to 0.76 and the ramp error passes full scale.
     - serious
     - Varactor in four units on staggered biases, trim at the chirp centre, ramp feed-forward.
     - vco bench (slope_ratio_400 at every corner); model bench chirp case at the worst placement in a
       band, two ramps with their return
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
     - logic bench trim cases; model bench lock cases
   * - R2.2
     - At N = 29 exactly the MASH, entered from calibration with a kept state, can sit on a short cycle
       and make a 0.98 MHz tone of about 3 ps rms.
     - serious
     - Both accumulators are cleared and the dither stopped while the fraction is zero; the MASH jitter
       term is to be computed from the simulated modulus sequence.
     - tb/mash_test.sv (integer channels entered from 29 + 2/256 and 28 + 1/256: 16450 and 24382 of
       65536 moduli were off before the fix, none after); model bench noise budget from the RTL MASH's
       modulus sequences at nine channels, N = 29 entered from 28.9 among them
   * - R2.3
     - Stepping N back to the chirp start saturates the TDC, trips loss of lock and restarts the band
       search on every chirp.
     - serious
     - Return along a ramp of bounded slope with the same feed-forward; a logic case with several chirps
       that must keep lock and band.
     - logic bench case chirps (three chirps keep lock and band); tb/ramp_test; model bench chirp case
   * - R2.4
     - A trim step of ten DAC codes makes one DNL error of the ladder's major carry a 10% gain error.
     - serious
     - Trim step of 1/32 or more with its nominal code change added to the integrator; the model gets the
       DAC's mismatched transfer curve.
     - logic bench trim cases; model bench and logic bench take the DAC's worst mismatch curve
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
     - The loop bench now runs at N = 29.625, whose MASH 1-1 sequence repeats every 16 cycles, so each
       16-cycle window holds one whole period and the window means no longer carry the MASH's pattern
       (at N = 29.6 it moved them by up to 16 ps). The step is 100 ps and the run ends 2.0 us after it,
       where the designed loop leaves at most 12 ps in the last four windows over a loop gain of x0.85
       to x1.15, together with the error left from the release.
     - loop bench (phase_error_ps); model/loop_step.py

Cases from the review of the first loop
---------------------------------------

The first landed loop was read as a whole, with one TDC simulation, logic models of the divider chain
and the MASH, a Monte Carlo of the tuning ladder and nine planted bugs run against the testbenches.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - div_hold never reached the last CMOS cell, so after a hold the first divider edge came 26 to 29,
       18 to 21 or 10 to 13 oscillator cycles after release, depending on cell 4's leftover state; at tt
       it came 2.3 ns early.
     - serious
     - hold sets or clears every storing latch of div23_cmos directly whatever its clock does, with the
       keepers cut while held; the CML cells take hold through switches that steer each latch's whole
       tail, so cell 1 stores q = 1 and cell 2 its program bit with its clock clamped. div_clk now rises
       with cell 2's mod_out, two oscillator cycles earlier than before.
     - divider bench (`make divider`), first period after release with f4 high and low at every corner:
       27.74 and 26.75 cycles for moduli 28 and 27 at tt, 27.73 and 26.55 at fast (within one cycle), with the
       program latch in; at slow the bench's operating point fails (listed in signoff/pending)
   * - R4.2
     - The transistor run showed no correction: the filter's gain products were built one bit of g a
       cycle, nothing held the loop until they were ready, and the run ended before they were.
     - serious
     - The loop closes only with the products ready, which takes four cycles after a GAIN or BANDWIDTH
       write and none after reset. The logic takes its presets as reset values, so the transistor runs
       start in lock with no register write and release the divider on the third reference edge after
       reset. Started in lock also means in phase: a reduced-deck run to the divider's first edge and
       the logic's moduli set a reference advance that centres the divider's offsets, and the code is
       moved by what the running divider does to the frequency. Two runs of 10.5 cycles after the
       release step the reference by +100 and -100 ps, and correction_sign comes from the difference of
       their responses, printed beside the loop equations' prediction.
     - tb/loop_filter_test (loop closed straight after reset), logic bench case closed_after_reset; loop
       bench rows lock_typical_count, lock_typical_sign, lock_corners_count, lock_corners_sign
   * - R4.3
     - The TDC's static offset (-7.9, -19.6 and +1.8 ps at tt, slow and fast) came from unequal drive of
       the PFD's two inputs.
     - serious
     - Both PFD inputs have the same two-inverter buffer, the comparators' strobe has its own buffer
       (tdc_strobe), the reset overlap is shorter, and every deck loads ref_clk, div_clk and code with
       60, 40 and 15 fF of logic input and route estimate. The settling run drives div_clk through an
       inverter sized as the divider's own output stage.
     - TDC bench (`make tdc`): offset +3.2, -0.4 and +2.8 ps, reset overlap 159, 221 and 114 ps at tt, slow
       and fast; lock_corners
   * - R4.4
     - Beyond full scale the integrator wound up, storing 1.0 to 1.7 pC and giving 9 to 15 cycles of
       full-scale code after a 1.2 ns error had gone.
     - serious
     - A clamp in the integrator (a PMOS across the outputs that turns on above about 0.45 V differential,
       mirrored into the virtual grounds) stores no charge beyond full scale.
     - TDC bench overload case: codes back in the linear range 1, 2 and 1 cycles after a 1.2 ns error is
       removed at tt, slow and fast (at most 2)
   * - R4.5
     - make's recipe piped vvp through grep, so a failing reset test still passed CI.
     - serious
     - The recipe keeps vvp's status through the filter; the logic target fails when a case cannot run.
     - logic bench (`make -s logic-reset`, bench logic); tests/test_logic_faults.py
   * - R4.6
     - The MASH's range assertion printed only %Error, which the loop bench did not catch, and N_WORD took
       any integer part, so N = 30.8 gave moduli of 16 to 30.
     - serious
     - The loop bench fails on any %Error, %Fatal, $error or failed assertion line; the register block
       refuses a channel whose integer part is not 28 or 29 or whose N lies outside 28.8 to 29.92, and
       sets a status bit.
     - tests/test_loop_bench.py (log check); logic bench case refused_30_8
   * - R4.7
     - Five planted bugs passed the tests: loss of lock on positive saturation only, after 8 cycles, a
       lock window widened to -2 units, a MASH with no dither, and a MASH whose first-stage carry is not
       delayed.
     - serious
     - The lock detector test checks both signs and the exact cycle of loss and lock; the MASH test
       compares p with a reference model cycle by cycle, bounds the rms phase and checks tones at 1/256
       with dither on and off.
     - tests/test_logic_faults.py applies each patch of ``tests/faults/logic-*.patch`` to a copy and requires
       the tests to fail (all six caught, one more found while fixing the MASH's integer part)
   * - R4.8
     - The tuning ladder's mid-scale step had a sigma of 1.08 LSB, so 16% of parts were non-monotonic
       there and a trim step across code 512 misread the gain by about 10%.
     - serious
     - Four thermometer-coded top bits over a six-bit R-2R ladder, decoded in the cell; the trim's two
       points never straddle code 512; the model takes the worst of 30 mismatch samples.
     - DAC bench (`make tune_dac_mismatch`, 30 fixed seeds at tt): mid-scale step sigma 0.16 LSB, worst
       DNL 0.60 LSB, no sample non-monotonic; model bench and logic bench take sample 21's curve
   * - R4.9
     - The divider bench was driven by an ideal sine and topped out below each corner's highest band.
     - serious
     - The divider bench is driven by coil, vco_core and vco_bank at band 31 and code 1023 with the output
       buffer into 150 fF a side, and loads div_clk with 40 fF.
     - divider bench at every corner: no count error at 3.961 GHz (tt) and 4.122 GHz (fast); slow open
   * - R4.10
     - The regulator bench loaded vreg with 107 ohm of rppd and measured no loop gain.
     - serious
     - The bench loads vreg with the oscillator, divider and output buffer at their operating point, fed by
       the bias cell, and opens the loop with a Tian probe. Supply ripple reached vref through the wells
       of the reference pairs, which now sit in their own wells.
     - regulator bench (`make regulator`): phase margin 65.2, 87.8 and 54.4 degrees and PSRR at 1 MHz 39.3,
       31.6 and 43.3 dB at tt, slow and fast, at 13.5, 12.0 and 15.2 mA; at 20 mA and slow the PSRR is
       28.6 dB (listed in signoff/pending)
   * - R4.11
     - CI took 59 to 72 minutes on 8 cores, half of the transistor run being the register preamble.
     - minor
     - No preamble (reset presets), the preset from a reduced deck with at most six oscillator runs, a
       settling run of 2.2 us at N = 29.625, and the model and logic benches in minutes.
     - every bench prints its CPU minutes; with one ngspice thread a run the loop bench still takes 114 to 131
       CPU minutes a corner in hand runs (listed in signoff/pending)
   * - R4.12
     - Minor findings of the same review: the level shifter's rppd loads are about 5.8 kohm against a
       comment of 3 kohm; 103 devices in vco_core, vco_bank and tune_dac had no sizing comment; the
       dither adds half an LSB to the mean fraction; writing CONTROL with only the apply bit opens the
       loop.
     - minor
     - The level shifter's loads are commented with their simulated 5.7 kohm (and its tail and bias
       figures corrected), and every device of vco_core and vco_bank has a sizing comment; only comments
       changed, checked by comparing the netlists with comments stripped. A CONTROL write with the apply
       bit is now an apply alone and leaves the other bits. The dither's half-LSB offset (3.7 Hz) is kept
       on purpose: a zero-mean dither was tried and left fractional patterns after a restart, lines of
       -48 to -55 dBc against -57 to -61 dBc (doc/failures/logic-mash-zero-mean-dither.md).
     - logic bench case channel_write and the reset test (apply-only write keeps the loop closed), planted
       case logic-apply-writes-control; tb/mash_test.sv checks the 0.5 LSB mean input at every fraction

Cases found in the project's own runs
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - At the fast corner the transistor runs miscounted ten divider periods: the logic's new program
       bits, 100 ps after the div_clk edge, reached cell 1 while its swallow latch still read p0 (+0.7 to
       +1.7 oscillator cycles after the edge), so the output edge moved one cycle back and forth. The
       divider bench had switched only p2, 1.8 ns after the edge.
     - serious
     - A leaf block, div_program_latch, passes p to the cells only while cell 4's output f5 is low (about
       +8 to +16 cycles) or the chain is held. The latency is unchanged. The divider bench switches p2,
       p1 and p0 between 27 and 28, 0.1 ns after each edge, and changes a held word one reference cycle
       before the release, as the sequencer does: 1.5 ns was too short once the latch was in
       (doc/failures/divider-hold-word-settling.md).
     - divider bench (`make divider`): 0 of 7 and 0 of 8 periods miscounted at tt and fast; loop bench rows
       lock_corners_count (0 at every corner) and model_agreement (3.9% at fast)
