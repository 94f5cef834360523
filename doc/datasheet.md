# SCARLO datasheet

SCARLO synthesises 3.60 to 3.74 GHz from a 125 MHz reference for the chirp of an FMCW radar. This sheet
gives what has been simulated so far, block by block, and says for each figure which run made it. All
figures are from schematics (no layout has been extracted yet) unless a row says otherwise; the README's
table holds the specification's rows.

## Operating conditions

| Quantity | Value |
| --- | --- |
| Core supply vdd | 1.2 V +-5% |
| Regulator input vdd18 | 1.8 V +-5% |
| Regulated supply vreg (oscillator, CML cells, output buffer) | 1.5 V |
| Temperature | -40 to 125 C |
| Reference | 125 MHz square wave from 50 ohm, 200 ps edges |
| Corners simulated | tt (27 C, 1.2 V, 1.8 V); slow (ss, wcs passives and HBT, 125 C, 1.14 V, 1.71 V); fast (ff, bcs, -40 C, 1.26 V, 1.89 V) |

## Oscillator and tuning

The tank is a 1 nH differential coil (a pi model with Q = 10, outside the drawn block), a cross-coupled
npn13G2 pair with capacitively coupled bases, a 5-bit MIM bank and a varactor in four units on staggered
gate biases (0.325, 0.445, 0.685 and 0.845 of vdd). A band bit at 1 removes capacitance, so band 31 is
the fastest. The 10-bit R-2R DAC drives the varactors' source and drain from 0.035 to 0.41 of vdd.

| Figure (vco bench, schematic) | tt | slow | fast |
| --- | --- | --- | --- |
| Lowest frequency (GHz) | 3.399 | 3.264 | 3.547 |
| Highest frequency (GHz) | 3.961 | 3.809 | 4.123 |
| Least band overlap (MHz) | 74.4 | 60.9 | 89.1 |
| Gain at band 16, code 512 (kHz/LSB) | 97.3 | 81.2 | 114.8 |
| Largest slope ratio over 400 codes, bands inside the output range | 1.158 | 1.093 | 1.210 |
| Core current from vreg (mA) | 5.46 | 5.25 | 5.45 |

The tt column is from `signoff sim signoff/scarlo.toml vco --corner tt`; slow and fast are hand runs of
the same bench script. The bench runs all 33 codes on bands 0, 8, 12, 16, 20, 24 and 31 and the end and
middle codes on the other bands, because every curve is monotonic and the full grid would take about an
hour a corner. Over the whole tuning span the slope ratio reaches 1.245 in band 0 at slow, above the
1.22 that +-10% allows, and the gain reaches 153.6 kHz/LSB in the top bands at fast; both hold inside the
bands that cover 3.60 to 3.74 GHz.

![Tuning curves at tt](plots/vco_tuning_tt.png)

## Divider

The first two 2/3 cells are HBT CML on vreg and the last two CMOS on vdd. While div_hold is high every
storing latch is set or cleared directly: the CMOS cells store their program bit whatever their clock
does, and the CML cells steer each latch's whole tail through hold switches, so that the first period
after release is the programmed modulus. div_clk rises with cell 2's mod_out and is a high pulse of about
0.5 ns each period. The program bits reach the cells through div_program_latch, which passes them only
while cell 4's output is low (about 8 to 16 oscillator cycles after the div_clk edge) or the chain is
held, so the logic may change p at any time from the div_clk edge to about 15 cycles (3.6 ns at modulus 27
and 4.1 GHz) after it. A held chain needs about 2 ns after a change of p before div_hold falls; the sequencer
keeps at least one reference cycle between them.

| Figure (divider bench, schematic, driven by the oscillator at its top band) | tt | slow | fast |
| --- | --- | --- | --- |
| Top frequency divided (GHz) | 3.961 | not run | 4.122 |
| First period after a hold with f4 high, modulus 28 (oscillator cycles) | 27.74 | not run | 27.73 |
| First period after a hold with f4 low, modulus 27 (oscillator cycles) | 26.75 | not run | 26.55 |
| Period errors with p2, p1 and p0 switched between 27 and 28 every period, 0.1 ns after each edge | 0 of 7 | not run | 0 of 8 |
| Current from vreg / vdd, with the oscillator and buffer (mA) | 13.7 / 1.43 | not run | 15.6 / 1.70 |

Both columns are from hand runs of `signoff sim signoff/scarlo.toml divider --corner C` with the program latch in (the deck `make divider` runs). At slow the deck's operating point does not
converge and hand runs of the chain stop on a collapsed time step when p changes during a hold, which is
open in signoff/pending. Program bits set after div_clk edge n take effect for the period from edge n + 1
to edge n + 2.

## TDC

Both PFD inputs have the same two-inverter buffer, the comparators are strobed through their own buffer
(tdc_strobe), and a clamp across the integrator's outputs stops it storing charge beyond full scale.

| Figure (TDC bench, `make tdc`, schematic) | tt | slow | fast |
| --- | --- | --- | --- |
| Static offset, fit over -200, 0 and +200 ps (ps) | +3.2 | -0.4 | +2.8 |
| Gain | 0.976 | 0.971 | 0.971 |
| Cycles to the linear range after a 1.2 ns error is removed | 1 | 2 | 1 |
| PFD reset overlap (ps) | 159 | 221 | 114 |
| Current, TDC without the reference buffer (uA) | 1369 | about 1323 | about 1434 |

The bench loads ref_clk, div_clk and each code bit with 60, 40 and 15 fF of logic input and route
estimate and drives div from the logic's level through 1 kohm with 50 ps edges. With div driven through
200 ohm instead, the offset read about -7 ps at tt, so the loop's settling run drives div_clk through an
inverter sized as the divider's own output stage. The model bench measures the TDC at its own pins with
its own drive and reads -8.7 ps at tt (model bench, schematic).

## Tuning DAC

The top four bits are thermometer-coded into fifteen equal segments over a six-bit R-2R ladder, decoded
in the cell, so the logic's tune[9:0] stays binary.

| Figure (tune_dac bench, `make tune_dac`, schematic) | tt | slow | fast |
| --- | --- | --- | --- |
| vtune at code 0 / 1023 (mV) | 42.5 / 489.2 | 40.3 / 464.6 | 44.7 / 513.9 |
| Step at 511 to 512 (LSB) | 1.000 | 0.988 | 1.008 |
| Worst DNL (LSB) | 0.029 | 0.035 | 0.031 |
| Output pole, DAC alone (MHz) | 29.7 | 24.2 | 36.9 |
| Output pole with the bank's load (MHz, model bench) | 16.8 | 14.4 | 19.6 |
| Glitch at 511 to 512 (LSB) | 0.021 | 0.013 | 0.010 |

Over 30 fixed-seed mismatch samples at tt (`make tune_dac_mismatch`) the mid-scale step has a sigma of
0.16 LSB, the worst DNL is 0.60 LSB and no sample is non-monotonic. Sample 21 has the worst transfer (1.01
LSB of INL, 1.51 LSB at 511 to 512), and the model takes its curve.

## Closed loop

| Figure (loop bench, schematic, hand runs of signoff sim) | tt | slow | fast |
| --- | --- | --- | --- |
| Preset for N = 29.625 (3.703 GHz), code after the release | band 19, code 501 | band 28, code 488 | band 8, code 514 |
| Oscillator gain at the preset (kHz/LSB) | 100.91 | 96.30 | 106.26 |
| Frequency error at the preset with the divider running (MHz) | -0.142 | -0.537 | -0.472 |
| Reference advance that centres the divider's offsets (ps) | 73.7 | -19.6 | 408.2 |
| First divider offset, transistor run less prediction (ps) | 4.7 | 42.6 | -10.1 |
| Phase error, last four 16-cycle means (ps, settling run) | 11.15 | 15.81 | 5.30 |
| Divider periods miscounted in two transistor runs | 0 | 0 | 0 |
| Frequency change after a 100 ps step: transistors / model / linear loop (MHz) | 0.385 / 0.310 / 0.356 | 0.354 / 0.334 / 0.332 | 0.438 / 0.421 / 0.378 |
| Model against transistors (%) | 19.3 | 5.8 | 3.9 |
| Analog power (mW, transistor run) | 28.98 | 24.70 | 34.55 |

All three columns are from hand runs of the bench with the divider's program latch in. Before the latch,
the fast transistor runs miscounted ten periods and the model was 48% off there
(doc/failures/loop-fast-divider-miscount.md). The lock transient below is from the earlier run on
7697604, before the alignment.

![Lock transient at tt](plots/lock_transient_tt.png)

## Loop model

The model bench fits the real-number model at each corner from its own short transistor runs (oscillator
at 15 points, TDC at three offsets, tuning DAC, divider latency, .noise and charge kicks), then runs the
model around the logic and a linear loop with the logic's pipeline. Every figure below comes from the
model, fitted to the schematic, in a local run of .ci/run on a clean clone of commit 7697604, except the
fast column's lock time and chirp error, from the run on c4ef001 after the divider's program latch went in
(its other figures there equal these).
Jitter and noise are estimates from simulated sensitivities and device noise, not a measurement
of random jitter.

| Figure (model bench) | tt | slow | fast |
| --- | --- | --- | --- |
| Integrated jitter, 10 kHz to 40 MHz, worst of 3.60 / 3.74 GHz and loop gain x0.85 to x1.15 (ps) | 1.055 | 1.049 | 1.068 |
| Least / greatest bandwidth at N = 28.8, 29.4, 29.92 after trim (MHz) | 0.829 / 1.158 | 0.834 / 1.168 | 0.824 / 1.149 |
| Peaking (dB) | 1.69 | 1.70 | 1.69 |
| Lock time from reset, worst of six seeded starts (us) | 35.04 | 32.79 | 31.76 |
| Chirp error, 100 ns windows, 40 MHz in 50 us (kHz rms) | 40.9 | 40.2 | 41.1 |
| Search that cannot succeed flagged | yes | yes | yes |
| TDC in-band noise, 10 kHz to 1 MHz (ps rms) | 0.238 | 0.233 | 0.240 |
| Worst fractional spur (dBc) | -55.0 | -55.0 | -55.0 |
| Oscillator phase noise at 1 MHz (dBc/Hz) | -111.9 | -111.4 | -111.9 |
| Loop gain left after trim, measured | x0.90 to x1.05 | x0.91 to x1.14 | x0.90 to x1.02 |

The bandwidth rows use the wider of the measured spread and +-15%. At tt the jitter splits as MASH 0.86 ps,
TDC quantisation 0.32, oscillator 0.28, tuning DAC quantisation 0.26, TDC thermal 0.24, varactor bias 0.23,
DAC thermal 0.13 and regulator 0.01 ps. The divider chain, the reference buffer and the bias cell's noise
on the TDC currents are not in the budget. The start-up times of the regulator and the oscillator are
typed in (the start-up bench at tt and the plan), because the start-up chain bench has no result yet.

![Phase noise by source at tt](plots/phase_noise_by_source.png)

## Regulator and bias

| Figure (regulator bench, `make regulator`, schematic, loaded by the oscillator, divider and buffer) | tt | slow | fast |
| --- | --- | --- | --- |
| vreg (V) | 1.4996 | 1.5049 | 1.4982 |
| Load current (mA) | 13.48 | 11.96 | 15.15 |
| Rejection at 1 MHz (dB) | 39.3 | 31.6 | 43.3 |
| Loop unity gain (MHz) and phase margin (degrees) | 19.4, 65.2 | 10.6, 87.8 | 28.2, 54.4 |
| Dropout at the real load (mV) | 13.4 | 15.6 | 11.6 |
| Quiescent current (mA) | 0.76 | 0.68 | 0.86 |
| vref (V) | 0.5999 | 0.6018 | 0.5995 |
| vreg_ok after a 1 us supply ramp (us, startup bench) | 1.24 | 1.53 | 0.95 |

The loop gain is measured with a Tian probe inside the loop. At 20 mA and the slow corner an earlier
version of the bench gave 28.6 dB of rejection, below the 30 dB the regulator must hold to 20 mA, which is
open in signoff/pending. At the fast corner vreg overshoots to 1.66 V for a moment during start-up.

## Output buffer

| Figure (output_buffer bench, schematic) | tt | slow | fast |
| --- | --- | --- | --- |
| Swing into 150 fF a side, 300 mV in (mV peak differential) | 326 | 364 | 302 |
| Current (mA) | 4.14 | 4.08 | 4.20 |
