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

| Figure (divider bench, schematic) | tt | slow | fast |
| --- | --- | --- | --- |
| Highest input tested (GHz) | 3.74 | 3.6 | 4.1 |
| Period errors with p changing every period | 0 | 0 | 0 |
| Oscillator edge to div_clk (ps) | 377 | 477 | 300 |
| Current from vreg / vdd (mA) | 4.28 / 0.84 | 3.90 / 0.68 | 4.50 / 1.06 |

Program bits set after div_clk edge n take effect for the period from edge n + 1 to edge n + 2.

## TDC

| Figure (tdc bench, `make tdc`, schematic) | tt | slow | fast |
| --- | --- | --- | --- |
| Mean reading at -300 / 0 / +300 ps (ps) | -298.1 / -7.0 / 281.4 | -308.1 / -22.1 / 271.5 | -287.6 / 2.5 / 290.5 |
| Gain (fit over six offsets from -300 to +300 ps) | 0.971 | 0.968 | 0.967 |
| Offset of the fit (ps) | -7.9 | -19.6 | +1.8 |
| Current, TDC without the reference buffer (mA) | 1.34 | 1.30 | 1.40 |
| Reference buffer delay (ps) | 152 | 196 | 123 |

The reading is the mean of s x 50 ps over the last 64 of 80 cycles at each offset, with s = 2c - 7 from
the count c of ones in the comparator code. These runs include the integrator's reset and its damped common-mode
loop (doc/failures/tdc-common-mode-ringing.md).

## Closed loop

| Figure (loop bench, tt) | Value | Run |
| --- | --- | --- |
| Preset for 3.70 GHz (N = 29.6) | band 19, code 473 | transistor oscillator runs of the whole IP |
| Oscillator gain at the preset (kHz/LSB) | 99.71 | same |
| Bank load on vtune (pF) | 1.067 | AC run of the bank |
| Phase error, last four 16-cycle means after a 200 ps step (ps) | 14.4 | settling run, hand run of the bench's deck |
| Divider periods miscounted in 14 cycles | 0 | transistor run |
| Analog power (mW) | 28.4 | transistor run |

![Lock transient at tt](plots/lock_transient_tt.png)

## Regulator and bias

| Figure (regulator and startup benches, schematic) | tt | slow | fast |
| --- | --- | --- | --- |
| vreg at 14 mA (V) | 1.4997 | 1.5008 | 1.4990 |
| Rejection at 1 MHz (dB) | 37.7 | 35.0 | 37.9 |
| Dropout at 20 mA (mV) | 19.8 | 26.7 | 15.2 |
| Quiescent current at 14 mA (mA) | 0.78 | 0.73 | 0.83 |
| vreg_ok after a 1 us supply ramp (us) | 1.24 | 1.53 | 0.95 |
| vref (V) | 0.5998 | 0.6019 | 0.5994 |

The start-up figures are from `signoff sim signoff/scarlo.toml startup` at each corner after the bias
cell's start-up detector was changed; the regulator figures are hand runs of its bench. At the fast
corner vreg overshoots to 1.66 V for a moment during that start-up.

## Output buffer

| Figure (output_buffer bench, schematic) | tt | slow | fast |
| --- | --- | --- | --- |
| Swing into 150 fF a side, 300 mV in (mV peak differential) | 326 | 364 | 302 |
| Current (mA) | 4.14 | 4.08 | 4.20 |
