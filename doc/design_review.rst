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
       28.6 dB, now 31.6 dB with the lag-zero resistor in silicided poly (7dc66de); open with no load,
       where it rejects 23 to 25 dB (signoff/pending)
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

Cases from the review of the calibrated loop
--------------------------------------------

The calibrated loop (logic, model and lock at three corners) was read as a whole, with the Icarus logic
bench, scratch patches of the RTL, about 70 runs of the model's scenario runner and short ngspice runs of
the oscillator, settling and output-buffer decks. A further pass over the fixes added R6.14 to R6.18, and a
trial run of the stock OpenROAD flow added R6.19. Rows marked open are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R6.1
     - A chirp's span was never range-checked: channel 29.9 with step 859 and length 6250 was accepted,
       searched at N = 30.06 with N_int = 30, and the MASH's +2 asked the chain for modulus 32, which
       programs 0.
     - serious
     - The register block drops a CHIRP_STEP, CHIRP_LENGTH or CHIRP_MODE write, and a channel apply, that
       would leave a programmed shape with channel plus step times length outside 28.8 to 29.92 (both ends,
       both signs), and sets the refused bit (STATUS[12]).
     - logic bench cases chirp_refused_29_9 and chirp_apply_refused (no chirp start, no lock lost, modulus
       within 27 to 31); planted case logic-chirp-span-upper-only, caught by the reset test
   * - R6.2
     - The acquisition and trim waits restarted on a single code of 0 or 7, which a settled loop gives
       now and then; at N = 29.24 the model locked in 39.65 us, and lone codes closer than 562 cycles could
       set a false cal_fail.
     - serious
     - The waits restart only on the fourth saturated code in a row and on every later one of that run.
     - logic bench case lone_saturated_codes; planted case logic-settle-restart-on-lone-code; model bench
       lock over the grid of N (worst 33.5 us at tt)
   * - R6.3
     - The bandwidth and peaking rows were a budget: a trim 10% wrong left them unchanged.
     - serious
     - For each channel of the grid (28.8, 29.023, 29.24, 29.4, 29.5, 29.84, 29.92) and three seeds, the
       loop gain is the model's own gain word after trim times the oscillator's slope measured 20 codes
       either side of the operating code, times 29.4/N and the TDC gain. The fitted table's slope was
       checked against the measured one and is not within 2% (x0.949 to x1.035 at tt), so the measured
       slopes are used. The +-15% window is printed as a check only.
     - model bench rows bandwidth_low, bandwidth_high and peaking with their worst channel; the planted
       fault tdc_dac_units_at_half_current moves bandwidth_high to 2.23 MHz at tt
   * - R6.4
     - The trim's N/29.4 factor was covered by nothing: without it every logic bench case passed.
     - serious
     - The logic bench checks every cold start's trim within 1% of the model's own oscillator curve between
       the two trim points, and TRIMMED_GAIN bit for bit against the sequencer's arithmetic.
     - logic bench (trim errors -0.38% to +0.29%); planted case logic-trim-without-n-factor, caught by
       channel_write_in_chirp (at N = 29.4 the factor is exactly 1)
   * - R6.5
     - Lock time and jitter were taken at N = 28.8 and 29.92 only, where neither is worst.
     - serious
     - The same grid and seeds as R6.3; seeds 2 and 3 also move every band by a third and two thirds of a
       search count. Each row prints its worst channel.
     - model bench rows lock_time and jitter (worst at N = 28.8 and 29.5 at tt)
   * - R6.6
     - model_error_pct compared a model with the typical corner's TDC and divider against every corner's
       transistors, over six cycles only.
     - serious
     - The loop bench runs the model bench's block measurements (measure_corner) at its own corner and
       takes that parameter file as it is, the TDC's fit at three fixed offsets included. The TDC decks take
       their currents from the bias cell, as the loop does (doc/failures/tdc-fit-bias-and-shunt.md), and
       the model's settling case starts at the settling run's measured offset. model_error_pct is the worst
       of the correction against the transistor runs and the peak and 20% settling time against the
       settling run, each printed by name.
     - model_agreement: 14.4 / 15.2 / 7.2% at tt / slow / fast, from the correction at tt and slow and the
       peak at fast (local run of .ci/run on 2c94a20); 28.5% at slow before the runs were aligned on
       the whole IP's own first edge (doc/failures/loop-slow-first-period-phase.md)
   * - R6.7
     - The settling run ended before the loop settled, and the lock figure took the largest of the last
       four means with no trend check.
     - serious
     - The judged means are printed beside the fitted linear loop's over the same windows, with its decay,
       and the lock figure is withheld when they differ by more than 2 ps plus the MASH pattern's spread or
       decay more slowly. The linear loop starts at the settling run's own offset before the step and takes
       the corner's TDC fit at fixed offsets (a fit on the MASH pattern overloaded the TDC and was
       removed); the settling deck keeps a 10 Gohm shunt and drives div_clk
       through cml_to_cmos (doc/failures/loop-settling-slower-than-fit.md). The PFD's second input stage
       is smaller, so the div side's slower edge no longer widens the up pulse, which moved the TDC's zero
       by several ps at slow (doc/failures/tdc-pfd-edge-rate-offset.md).
     - lock_typical, lock_corners: 16.36 / 16.96 / 10.37 ps at tt / slow / fast with the tails 1.73 / 1.19 /
       0.89 ps off the fitted loop (local run of .ci/run on 2c94a20; hand runs on aac5776, before the
       divider's end-of-cycle gate changed, gave 16.06 / 16.19 / 10.86 ps;
       doc/failures/loop-settling-slower-than-fit.md)
   * - R6.8
     - "Started in lock" was asserted, not measured, with the helper holding vreg at 1.5 V.
     - serious
     - The whole IP's operating point is solved at the regulator's own output (a solution with a helper on
       vreg may serve only as its guesses) and checked within 5 mV of the reduced deck's. The reduced deck's
       release run holds the tuning pins at the preset and runs on to the step, so the code is moved by the
       frequency over the same periods that the start check reads, and vreg is held against that run's
       own mean over the same window (doc/failures/loop-start-bounds.md). Before the step each run prints
       vreg, the divider's mean offset over the MASH pattern and the oscillator's mean frequency error;
       beyond 5 mV, 50 ps or 0.5 MHz the count and sign figures are withheld. The reference is aligned on
       the whole IP's own first divider edge, from a short run of the transistor runs' own deck, because
       the divider's first period depends on the oscillator's phase at the release.
     - lock_typical_count, lock_typical_sign, lock_corners_count, lock_corners_sign: 0 and 1 at every
       corner with the start within bounds (+1.0 / -0.2 / +0.5 ps, +0.110 / -0.069 / +0.062 MHz, vreg
       within 0.2 mV at tt / slow / fast; local run of .ci/run on 2c94a20). Before the alignment
       on the whole IP's edge the slow runs started one oscillator cycle late (+281.1 ps,
       doc/failures/loop-slow-first-period-phase.md)
   * - R6.9
     - The count proof exercised moduli 29 and 30 only.
     - serious
     - The runs lock at N = 28.875, and the MASH's first accumulator restarts at 7/16 (a reset parameter of
       the logic), so the ten counted periods hold 27, 28, 29 and 30. The bench prints the set and withholds
       count_errors if one is missing.
     - lock_*_count with counted_moduli printed
   * - R6.10
     - The unregulated 1.2 V supply tunes the oscillator at about -64 MHz/V through the varactor biases
       and the DAC's span.
     - serious
     - A quiet tuning reference (tune_reference, vtref of about 1.05 V from vreg) for the DAC ladder and
       the varactor biases, with pushing from vdd of 2 MHz/V or less.
     - open: built with the drawn bank; the vco bench's pushing figures and the supply-spur bench's vdd case
   * - R6.11
     - Thin-oxide devices across the 1.5 V rail: the CML hold switches, cmos_to_cml and cml_to_cmos, and
       vreg's start-up overshoot to 1.66 V at fast.
     - serious
     - The CML cells' hold switches are npn13G2 devices (a thick-oxide switch needed ten times the width),
       cmos_to_cml has a thick-oxide input pair, and div23_cml's reference mirror has a thick-oxide diode
       cascode. The divider, vco and
       start-up benches print the largest voltage across any sg13_lv device and name it, and the vco bench
       prints the core HBTs' peak Vce and Vcb beside BVCEO and BVCBO (1.251 V and 1.202 V at fast, 0.149 V
       under BVCEO's minimum).
     - div23_cmos ties every inner stack node to a rail while its stack is cut off, and the bias cell's
       core amplifier has a 40 uA tail, so vref no longer runs ahead of it in a supply ramp: vreg peaks at
       1.508 V at slow and 1.506 V at fast (start-up bench, 7dc66de). The end-of-cycle gate has its q
       device at vdd, so a hold no longer kicks cell 4's q below ground (1.303 / 1.233 V at tt / slow,
       divider bench, 3769a07). Open where still above 1.32 V: the divider's latch nodes at their clock
       edges at fast (1.366 V, doc/failures/div23cmos-clock-edge-overshoot.md), and the bank's unit 3 and
       switches at fast (1.351 V, removed by R6.10's reference) (doc/failures/div23cmos-stack-node-stress.md,
       vco-bank-thin-oxide-fast.md, vreg-start-overshoot-fast.md)
   * - R6.12
     - The coil had no temperature coefficient, so 125 C ran the tank at its 27 C loss.
     - serious
     - tc1 = 0.0035/K on the coil's loss resistors, Q = 10 at 27 C. The divider bench now converges at slow.
     - vco bench at slow (3.244 to 3.791 GHz, overlap 61.1 MHz); divider bench at slow with no count error
       and its first periods after a hold +0.92 and +0.41 cycles, after cell 2's clock clamps moved to the
       running clock's levels (3e292ca; doc/failures/divider-slow-first-period.md)
   * - R6.13
     - CI spent 87 minutes of its 120 on 8 cores, the loop bench 101 to 129 CPU minutes a corner.
     - serious
     - The divider is released on the second reference edge, 9.1 ns into the run (the reference rises at
       1 ns, rst_n at 0.5 ns, and both reset synchronisers' second flop clocks on the falling edge); the
       preset comes from the model bench's block runs, which the loop bench runs once.
     - every bench's CPU minutes and the CI wall time: the loop bench took 48.0 / 39.3 / 67.0 CPU minutes at
       tt / slow / fast and the whole of .ci/run 55 minutes on 8 cores (local run on 2c94a20; 44.9 / 40.1 /
       69.4 and 54 minutes on 29e9072; 55.6 / 49.2 /
       73.5 and 70 minutes on d6eb739)
   * - R6.14
     - A reference copied from the 0.6 V vref cannot bias the upper varactor units.
     - serious
     - vtref of about 1.05 V, run from vreg.
     - open: built with the drawn bank
   * - R6.15
     - Moduli 28 to 31 never change p3 or p2, so the CMOS cells' program latch was not exercised at
       N_int = 29.
     - serious
     - N_int = 28 with 27 to 30 counted (R6.9).
     - lock_*_count with counted_moduli printed
   * - R6.16
     - A single transistor run cannot show the sign, because the MASH's share of a period's frequency
       exceeds a step's correction.
     - serious
     - The advanced and retarded pair is kept, and each run is shorter before the release instead.
     - lock_*_sign
   * - R6.17
     - A settling run long enough for a 2 ps residual would take about 490 cycles.
     - serious
     - About 250 cycles are kept after a 100 ps step on the transistor runs' edge, held against the linear
       loop's tail (R6.7). The step stays at 100 ps because the MASH swing at 28.875 (about 210 ps) plus a
       larger step would pass the TDC's 350 ps full scale.
     - lock_typical, lock_corners
   * - R6.18
     - vtref has no fast start and nothing waits for it, so the first search count can run 20 MHz high.
     - serious
     - tune_reference's filter shorted by bias_rst, and band search started only once vtref is within 0.5%.
     - open: built with the drawn bank; start-up bench
   * - R6.19
     - The logic is 22,048 cells and 1,729 flip-flops on a free-running clock, 23.8 to 60.5 mW, with
       negative setup slack at slow and 48 minutes of detailed routing.
     - serious
     - Clock gating, sequential calibration arithmetic and narrow datapaths, to the plan's targets.
     - open: flow and power benches (logic_setup_slack, logic_hold_slack, logic_violations, power)

Minor findings of the same review, and where each stands:

- The output buffer misses its 300 mV from the oscillator's real drive. Driven from vco_core its bench
  gives 299 / 274 / 322 mV at tt / slow / fast (074731c, schematic), so the miss is at slow, not fast.
  Open (output_buffer_swing in signoff/pending); 81 ohm loads, 354 / 322 / 384 mV, wait on a branch with
  the tuning reference.
- The preset's oscillator runs used a 5 ps step against the transistor runs' 5.35 ps. The preset now
  comes from the model bench's block runs, shifted by what the release run with the divider running shows.
- The bench set POLARITY from the measured gain. It stays at its reset value, and a measured gain of the
  wrong sign fails the bench.
- The behavioural divider's read point and latency were not fitted. Its latency is set from the corner's
  divider where the output stage allows, and the bench prints that the read point (cycle 12) is not fitted.
- Lost oscillator events in the settling run were not counted. Every divider period is now held against
  the fitted table integrated over v(vtune).
- frac_spur summed five bins of a linear MASH. Lines now come from the real-number model's output phase,
  found against the local floor and their shoulders.
- The planted logic slip was caught through an early lock. The case saturated_in_calibration now fails on
  loss of lock during calibration itself.
- The logic bench lacked cases for a fraction above 29.92 with N_int = 29, a failed search inside the
  range, a triangle, a downward chirp and a channel write during a chirp. Added: refused_29_95,
  failed_search_hole, chirp_triangle, chirp_down, channel_write_in_chirp.
- The noise integral's log grid read up to 16% low. It now integrates on the spectrum's own bins, within
  2% of a direct sum (tests/test_model_bench.py).
- vreg_start_s and osc_start_s are typed at every corner. Still typed, and the model bench says so.
- Junction perimeters far from the kit's formula in the TDC, PFD and reference buffer, and none on the
  CML cells' thick-oxide drivers. 42 devices now follow the formula.
- MIM devices above rule MIM.g in the regulator and bias cell. Split into units.
- Three false sizing reasons (output buffer load, bias ladder, integrator nulling resistor). Corrected.
- Benches that no row reads never run in CI. Still so. The datasheet names the bench and corner of each
  of their figures, and the commit only for the divider's; the regulator, tuning DAC and output buffer
  tables still name none.
- The regulator's phase margin is shown at one load only. Open.
- The crossings row predates the divider's latest change. Open in signoff/pending.
- The model bench's TDC deck read -8.7 ps where the TDC bench read +3.2 ps. Both now drive div through
  cml_to_cmos from a copy of cell 2's mod_out, as the loop does, and read +2.6 and +3.4 ps at tt
  (doc/failures/model-bench-tdc-driver.md).
- The bank switches' gates and junctions hang from vdd and push the tank by 2.3 to 4.7 MHz/V. Open, with
  R6.10.

Cases from the review of the sound proof
----------------------------------------

The repaired proof (transistor pair aligned on the whole IP's own first divider edge, settling run held
against the fitted loop's tail, model rows over a grid of N, the logic's range and settling repairs) was
read as a whole, with the logic bench, scratch RTL patches, the model's step and lock cases at each
corner's fit, and small ngspice decks. Rows marked open are listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7.1
     - The calibration bypass closed the loop on a stale divider word: 28.8 applied with the loop and
       bypass off, then CONTROL = 0x0011, ran at a mean modulus of 29.400, and a chirp from 28.8 to 29.92
       asked for modulus 32. After a failed search the fallback ran on the search's word.
     - serious
     - Every close through the bypass loads the channel register's word and toggles apply; switching the
       bypass on outside HOLD sends the sequencer back to HOLD for four cycles first
       (doc/failures/logic-bypass-stale-word.md).
     - logic bench cases bypass_after_apply (mean modulus 28.80005, no modulus outside 27 to 31 over the
       chirp) and bypass_after_failed_search (28.90002); both fail on the RTL of 4c347fb
   * - R7.2
     - The model's step runs used the logic's MASH start of one half against the transistor runs' 7/16,
       so their moduli after the release differed and the model's alignment was 24.3 ps off.
     - serious
     - The model's runner takes the MASH start (--mash-start) and prints its moduli after the release; the
       loop bench runs every model case at 7/16 and withholds model_error_pct when the moduli differ.
     - model_agreement: 8.0 / 18.0 / 15.0% at tt / slow / fast (local run of .ci/run on c53b22b), with
       the model's moduli equal to the transistor runs' at every corner; the worst comparisons are the
       peak at tt and slow and the correction at fast
   * - R7.3
     - The transistor pair corrected 0.888, 0.819 and 0.956 of the linear loop's figure, which used a
       loop gain of 1, and nothing explained the shortfall.
     - serious
     - The release run moves the tuning pins by 32 codes after the step's edge and reads the whole IP's
       oscillator cycle by cycle; the TDC's strobe-to-code time is read in the advanced run. The linear
       loop is printed at the corner's fitted loop gain and again with the measured oscillator step, with
       the ratio of each. At tt the whole IP's oscillator gives 0.91 of the table's gain, steady from the
       third cycle on, and the TDC's code settles 3.0 ns before the edge that registers it, so the
       shortfall is gain, which the gain trim removes in a calibrated loop
       (doc/failures/loop-correction-gain.md). In the local run of .ci/run on c53b22b the pair corrects
       0.907 / 0.817 / 0.943 of the linear loop at the fitted loop gain and 1.004 / 0.930 / 1.112 of it
       with the whole IP's oscillator gain (0.904 / 0.879 / 0.847 of the table). At fast that
       over-explains it by 11%, outside the bench's 10% check, which is printed and gates nothing; what
       the whole IP's code step misses there is not separated.
     - loop bench: correction_ratio, correction_ratio_oscillator, whole_oscillator_gain_ratio,
       tdc_code_margin_ps; model_agreement
   * - R7.4
     - The regulator bench had no operating point at fast: its guesses predated the divider and bias
       repairs, named nodes that no longer exist and missed new ones, and no script wrote them.
     - serious
     - benches/nodesets.py writes each bench's guesses from its own deck's shunted operating point at the
       corner (shunt stepped from 1 to 100 Mohm), names itself in the file's first line and refuses a
       guess for a node the deck does not have (`make nodesets`, `make nodesets NODESETS=check`).
     - regulator bench at fast: its operating point solves from the guesses the script wrote (43.1 /
       43.5 / 25.4 dB at 1 MHz at the blocks' load, 20 mA and no load, dropout 11.6 and 15.3 mV,
       f7ebfbf); divider bench at fast: its operating point solves from the script's guesses in 3.3 CPU s
       (operating point alone, 6d6e721). Open: the
       regulator's no-load dropout sweep at fast
   * - R7.5
     - div23_cml's clock clamp settled the coupling capacitor with 18.3 kohm at slow, -40 C and 1.14 V
       (4.1 ns) against holds of up to 8 ns, and that crossing had never been run.
     - serious
     - Built and held back. Both clamps at 12 um and their bias chain at 200 uA (the chain's 17.7 kohm
       to vreg, not the clamp, set the settling) gave a time constant of 2.0 ns at tt and 1.9 ns at slow,
       -40 C, 1.14 V (was 3.6 and 2.8 ns) on the divider bench (192cac5), but with it the whole IP's
       operating point at tt failed in the loop bench (local CI run of d3f2470), and the regulator bench
       and the model bench's divider deck lost theirs at some corners. Open in signoff/pending
       (doc/failures/div23cml-clamp-settling.md).
     - divider bench at tt, slow and fast and at the slow, -40 C, 1.14 V and fast, 125 C, 1.14 V crossings:
       0 count errors at all five on 192cac5, first
       periods within 0.04 cycles of the runs before the repair at the corners; at slow and cold the first
       edge after a release is up to 1.12 cycles late (the release latency, as before the repair), and at
       fast and hot cell 2 loses its first clock edge after one release, open in signoff/pending
       (doc/crossings.md, doc/failures/divider-fast-hot-first-edge.md)

Minor findings of the same review, and where each stands:

- make logic, logic-check and logic-bench exited 0 when bench cases failed. They now print the counts and
  exit 1. The sign-off bench runs make logic-figures instead, which prints the same figures and fails only
  when a test cannot run, so that a failed case reaches signoff as a figure
  (doc/failures/logic-signoff-command-exit.md).
- The ramp's per-step feed-forward was invisible to the logic bench. It is kept, because without it the
  TDC sits 52 ps off centre during a chirp (model chirp case, doc/logic.md), and chirps, chirp_triangle and
  chirp_down now fail when its mean TDC value leaves 12.5 ps or more than one code in 1000 saturates; the
  planted tests/faults/logic-chirp-no-ramp-feed.patch zeroes it and fails them.
- A sawtooth with return step 0 is refused at the register (chirp_apply_refused).
- The start-offset bound re-measured the alignment's own target. The whole IP's first divider edge is now
  printed before the alignment and must fall within -0.5 to +1.5 oscillator cycles of the model's.
- A lock run that locked and then dropped lock still counted. lock_us is withheld for it.
- model_error_pct was not withheld when the start bounds failed. It is now withheld with count and sign.
- cmos_to_cml's tail loses current with its input low. Its comments now say so (84 against 96 uA at tt), because
  the cells read its outputs against their 1.30 V reference and the weaker low level stays 0.22 V below it.
- No make rule regenerated the sg13_lv stress includes. make divider and make startup write them again with
  benches/stress.py, and the divider bench prints its HBTs' largest Vce and Vcb beside BVCEO and BVCBO.
- R6.11 placed the cascoded mirror in cmos_to_cml. Corrected: it is div23_cml's reference mirror.
- The PFD overlap note gave the figures before a3eacdc. Corrected (156 / 212 / 114 ps).
- The jitter row took one MASH record a channel. It takes the worst of 16 consecutive records of 2^15
  cycles at each channel of its grid. Over the whole sweep of the MASH's error bands (about 67 ms at N =
  29.5) the worst record would give about 1.76 ps at tt; open in signoff/pending (jitter_mash_record).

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
