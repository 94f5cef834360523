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
| Lowest frequency (GHz) | 3.399 | 3.244 | 3.558 |
| Highest frequency (GHz) | 3.961 | 3.791 | 4.129 |
| Least band overlap (MHz) | 74.4 | 61.1 | 88.3 |
| Core HBTs' peak Vce / Vcb (V) | 1.214 / 0.937 | 1.205 / 0.810 | 1.251 / 1.202 |
| Margin to BVCEO's minimum of 1.4 V (V) | 0.186 | 0.195 | 0.149 |
| Largest voltage across any sg13_lv device (V) | 1.242 | 1.171 | 1.351 (varactor unit 3, open) |
| Gain at band 16, code 512 (kHz/LSB) | 97.3 | 81.2 | 114.8 |
| Largest slope ratio over 400 codes, bands inside the output range | 1.158 | 1.093 | 1.210 |
| Core current from vreg (mA) | 5.46 | 5.25 | 5.45 |

The first three rows and the stress rows are from the local run of .ci/run on 2c94a20 (the same as on
29e9072 and d6eb739); the gain, slope and
current rows are from earlier runs of the same bench, before the coil's loss resistors took the winding's
temperature coefficient (0.35%/K, Q = 10 at 27 C), which cost 18 MHz at the top of the slow corner. The
HBT margins and the thin-oxide figure come from the bench's short stress runs at the top band. The bench
also holds vreg at 1.70 V, where the follower sinks see 1.384 V and the margin to BVCEO falls to 0.106 V;
since the bias cell's repair vreg peaks at 1.51 V at most during a supply ramp (start-up bench), so that
case is a stress check only. The bench runs all 33 codes on bands 0, 8, 12, 16, 20, 24 and 31 and the end and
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

| Figure (divider bench, schematic, driven by the oscillator at its top band, commit 3769a07) | tt | slow | fast |
| --- | --- | --- | --- |
| Top frequency divided (GHz) | 3.961 | 3.790 | 4.128 |
| First period after a hold with f4 high, modulus 28 (oscillator cycles) | 27.54 | 28.92 | 27.39 |
| First period after a hold with f4 low, modulus 27 (oscillator cycles) | 26.55 | 27.41 | 26.07 |
| Period errors with p2, p1 and p0 switched between 27 and 28 every period, 0.1 ns after each edge | 0 of 7 | 0 of 7 | 0 of 8 |
| Largest voltage across any sg13_lv device (V, cell 3 at tt and fast, cell 4 at slow) | 1.303 | 1.233 | 1.366 |

The figures are from hand runs of `signoff sim signoff/scarlo.toml divider --corner C` (the deck
`make divider` runs). Every inner node of a two-high stack in div23_cmos is tied to the opposite rail
while its stack is cut off, so none floats, and cell 2's clock clamps hold the held cell 1 output at the
running clock's levels, so its latches regenerate fully from the first edge after a release. How early or
late the first period comes depends on where the oscillator edge falls at the release: about -0.1 to +0.9
cycles at slow and -1.1 to -0.1 at fast. At fast the latch nodes of cells 3 and 4 overshoot vdd by about
0.1 V for some 35 ps at each clock edge, while the locally made ckb lags clk, which puts 1.366 V across a
clocked device, open in signoff/pending (doc/failures/div23cmos-clock-edge-overshoot.md). Program bits set after div_clk
edge n take effect for the period from edge n + 1 to edge n + 2.

A repair of cell 2's clock clamps (12 um clamps on a 200 uA bias chain, so that a held clock settles with
a time constant of about 2 ns at slow, -40 C, 1.14 V, against about 4 ns now) was built and run on the
divider bench (192cac5, doc/failures/div23cml-clamp-settling.md), but it is held back: with it the whole
IP's operating point at tt failed in the loop bench (local run of .ci/run on d3f2470). It is open in
signoff/pending. The divider's runs at the crossings are in doc/crossings.md.

## TDC

Both PFD inputs have the same two-inverter buffer, the comparators are strobed through their own buffer
(tdc_strobe), and a clamp across the integrator's outputs stops it storing charge beyond full scale.

| Figure (TDC bench, `make tdc`, schematic, commit a3eacdc) | tt | slow | fast |
| --- | --- | --- | --- |
| Static offset, fit over three offsets about zero (ps) | +2.48 | -1.38 | +0.90 |
| Gain | 0.968 | 0.979 | 0.984 |
| Cycles to the linear range after a 1.2 ns error is removed | 1 | 3 | 2 |
| PFD reset overlap (ps) | 156 | 212 | 114 |

The bench takes the integrator's and the DAC's currents from the bias cell and drives div through
cml_to_cmos from a copy of cell 2's output, as the loop does, and loads ref_clk, div_clk and each code bit
with 60, 40 and 15 fF of logic input and route estimate. The PFD's second input stage is small
(0.5/0.3 um), because with the earlier 1.5/1 um stage the div side's slower edge widened the up pulse by
4 to 6 ps and the TDC read zero up to 7 ps from the pins' zero at slow
(doc/failures/tdc-pfd-edge-rate-offset.md). The loop bench's linear loop and model take this fit at the
corner.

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

| Figure (loop bench, schematic, local run of .ci/run on c53b22b, the circuits of 2c94a20) | tt | slow | fast |
| --- | --- | --- | --- |
| Preset for N = 28.875 (3.609 GHz), band and code after the release run | 13, 442 | 23, 609 | 0, 521 |
| Oscillator gain at the preset (kHz/LSB) | 93.39 | 84.25 | 101.09 |
| Frequency error over the periods before the step at the fitted code (MHz, release run) | 1.720 | -1.863 | 1.832 |
| First divider offset after the release, reduced deck / whole IP (ps) | -99.7 / -84.8 | -7.4 / +273.9 | -157.4 / -143.5 |
| Reference advance that centres the divider's offsets in the transistor runs (ps) | 431.1 | 72.4 | 489.8 |
| Start before the step: vreg against its own (mV), mean offset (ps), frequency error (MHz) | -0.2, 1.0, 0.110 | -0.1, -0.2, -0.069 | -0.2, 0.5, 0.062 |
| Moduli counted in the transistor runs | 27 to 30 | 27 to 30 | 27 to 30 |
| Divider periods miscounted in two transistor runs | 0 | 0 | 0 |
| Frequency change after a 100 ps step: transistors / model / linear loop at the fitted loop gain (MHz) | 0.299 / 0.300 / 0.330 | 0.264 / 0.293 / 0.323 | 0.345 / 0.293 / 0.366 |
| Linear loop with the whole IP's oscillator gain (MHz) and its ratio to the transistors' | 0.298, 1.004 | 0.284, 0.930 | 0.310, 1.112 |
| Whole IP's oscillator against the fitted table, code step at the preset, cycles 2 to 3 | 0.904 | 0.879 | 0.847 |
| TDC strobe to code, longest (ps), and margin to the registering edge (ns) | 546, 3.0 | 1045, 2.8 | 365, 3.5 |
| Whole IP's first divider edge against the model's (oscillator cycles, -0.5 to +1.5 allowed) | +0.32 | +1.42 | +0.24 |
| TDC gain and offset at three fixed offsets (ps), taken by the linear loop and the model | 0.972, 2.76 | 0.996, 4.01 | 0.979, 0.70 |
| Settling run's start offset before the step (ps) | 7.1 | 16.6 | 5.7 |
| Settling run's last four 16-cycle means, run against fitted loop (ps) | -16.4 to -11.3 against -14.6 to -10.1 | -17.0 to -11.7 against -15.8 to -11.2 | -10.4 to -7.9 against -11.3 to -7.2 |
| Their decay, run against fitted loop (ps/us) | 13.5 / 11.7 | 13.8 / 11.8 | 6.5 / 10.5 |
| Phase error, last four 16-cycle means (ps, settling run) | 16.36 | 16.96 | 10.37 |
| Peak after the step, settling run / model (ps) | 92.9 / 85.5 | 116.8 / 95.8 | 92.1 / 81.2 |
| 20% settling time, settling run / model (ns) | 332 / 340 | 388 / 340 | 380 / 340 |
| Model against transistors, worst of the three comparisons (%) | 8.0 | 18.0 | 15.0 |
| Analog power (mW, transistor run) | 29.33 | 24.43 | 35.16 |

The bench withholds a figure when one of its own checks fails: the start bounds (vreg within 5 mV,
offset within 50 ps, frequency within 0.5 MHz) for the count and sign, and, for the phase error, the
settling run's tail within 2 ps of the fitted loop's and a decay no slower than the loop's by more than
that. None was withheld in this run. The fast tail's decay is the closest to its bound (2.5 ps over the
judged windows against the loop's 4.0 ps, with 2 ps allowed). The transistor runs' correction comes out
10 to 18% below the model's and the linear loop's at tt and slow, and it sets model_error_pct there. A
likely reason, not yet examined, is the sigma-delta TDC's own quantisation (half a 50 ps unit) over the
few periods that the correction takes. The lock transient below is the settling run at
tt of the CI run, with the fitted linear loop over it (benches/plots.py drew it from the offsets.txt the loop bench
writes).

![Lock transient at tt](plots/lock_transient_tt.png)

## Loop model

The model bench fits the real-number model at each corner from its own short transistor runs (oscillator
at 15 points, TDC at three offsets, tuning DAC, divider latency, .noise and charge kicks), then runs the
model around the logic. Lock, bandwidth, peaking and jitter come from cold starts at seven channels (28.8,
29.023, 29.24, 29.4, 29.5, 29.84, 29.92) with three seeded count and start phases each: every run's loop
gain is the gain word the trim left times the oscillator's slope measured 20 codes either side of the
code it tracks at, times 29.4/N and the TDC gain, and the rows take the worst run. Every figure below is
from the model, fitted to the schematic, in the local run of .ci/run on a clean clone of d3f2470. Jitter and noise are estimates from simulated sensitivities and device noise, not a measurement of random
jitter.

| Figure (model bench) | tt | slow | fast |
| --- | --- | --- | --- |
| Integrated jitter, 10 kHz to 40 MHz, worst channel and worst of 16 MASH records (ps) | 1.412 | 1.492 | 1.391 |
| Its MASH term, record 4 at N = 29.5 (ps) | 1.272 | 1.337 | 1.247 |
| Least / greatest bandwidth after trim (MHz) | 0.917 / 1.012 | 0.963 / 1.089 | 0.909 / 0.973 |
| Peaking (dB) | 1.59 | 1.57 | 1.59 |
| Lock time from reset, worst of 21 seeded starts (us) | 35.31 | 35.36 | 34.04 |
| Chirp error, 100 ns windows, 40 MHz in 50 us (kHz rms) | 41.3 | 43.6 | 39.4 |
| Search that cannot succeed flagged | yes | yes | yes |
| TDC in-band noise, 10 kHz to 1 MHz (ps rms) | 0.241 | 0.232 | 0.239 |
| Worst fractional spur (dBc) | -44.7 | -44.6 | -45.6 |
| TDC gain and offset at three fixed offsets (ps) | 0.972, 2.76 | 0.996, 4.01 | 0.979, 0.70 |
| Oscillator gain at band 16, code 512 (kHz/LSB) | 96.8 | 75.2 | 119.5 |
| Pushing from vreg (MHz/V) | 0.80 | 1.56 | 2.35 |

The worst jitter is at N = 29.5 at every corner, where the MASH term is largest. The worst fractional
spur is a line near 8 MHz at N = 29.4, found in the model's output phase against the local noise floor.
The divider chain, the reference buffer and the bias cell's noise on the TDC currents are not in the
budget. The start-up times of the regulator and the oscillator are typed in (the start-up bench at tt and
the plan), because the start-up chain bench has no result yet. The phase-noise plot below is from the
model bench at tt in the local run of .ci/run on d3f2470, at N = 29.5 with MASH record 4 (model fitted to the
schematic).

The MASH term is not smooth near a simple fraction. Its error gathers in bands that sweep slowly with the
accumulator's creep, and the step near 1 MHz in the plot is such a band edge
(doc/failures/model-mash-band-edges.md). The jitter row therefore takes the worst of 16 consecutive records
of 2^15 cycles at each channel of its grid. Those span 4.2 ms, while at N = 29.5 the bands sweep over about
67 ms. Over the whole sweep at tt the worst 2^17-cycle record's MASH term is 1.648 ps, which would give
about 1.76 ps in all, still under the 2 ps limit, so the sweep's coverage stays open in signoff/pending.

![Phase noise by source at tt](plots/phase_noise_by_source.png)

## Regulator and bias

| Figure (regulator bench, schematic, f7ebfbf; start-up bench, 7dc66de) | tt | slow | fast |
| --- | --- | --- | --- |
| Rejection at 1 MHz at the blocks' own load (dB) | 40.7 (13.5 mA) | 34.8 (12.1 mA) | 43.1 (15.1 mA) |
| Rejection at 1 MHz at 20 mA (dB) | 41.0 | 31.6 | 43.5 |
| Rejection at 1 MHz with no load (dB) | 24.2 | 23.1 | 25.4 |
| Phase margin at the blocks' load / 20 mA (degrees) | 55.8 / 53.9 | 64.7 / 70.0 | 55.6 / 53.5 |
| Dropout at the blocks' load / 20 mA (mV) | 13.4 / 19.9 | 15.8 / 26.6 | 11.6 / 15.3 |
| vreg peak / final after a 1 us supply ramp (V) | 1.4994 / 1.4994 | 1.5078 / 1.5048 | 1.5057 / 1.4980 |
| vref peak / final after the ramp (V) | 0.6005 / 0.5999 | 0.6025 / 0.6019 | 0.6234 / 0.5995 |
| vreg_ok after the ramp (us) | 1.30 | 1.60 | 0.99 |

The loop gain is measured with a Tian probe inside the loop. The regulator's lag-zero resistor is
silicided poly, whose temperature coefficient raises the loop gain at 125 C, where the slow corner was
short of 30 dB at 20 mA. With no load but the 200 uA bleed the regulator rejects only 23 to 25 dB at
1 MHz, which stays open in signoff/pending; in operation the oscillator, divider and buffer always load
it. The bias cell's core amplifier runs on a 40 uA tail, so vref no longer runs ahead of the core during
a supply ramp at the fast corner, where vreg used to overshoot to 1.66 V. The fast run starts from
benches/regulator_fast.nodeset, which `make nodesets` writes from the bench's own shunted operating point,
and the dropout is swept upwards from 1.45 V. At fast the sweep with no load fails at 1.458 V, so the
bench's fast run ends in error after printing the figures above. With the held-back clamp repair the bench
had no operating point at tt (doc/failures/regulator-bench-tt-operating-point.md).

## Output buffer

| Figure (output_buffer bench, schematic) | tt | slow | fast |
| --- | --- | --- | --- |
| Swing into 150 fF a side, 300 mV in (mV peak differential) | 326 | 364 | 302 |
| Current (mA) | 4.14 | 4.08 | 4.20 |
