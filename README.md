# SCARLO

SCARLO is a fractional-N digital PLL in IHP SG13G2, the chirp local oscillator of an FMCW radar
transceiver. It locks a 3.60 to 3.74 GHz LC oscillator to a 125 MHz reference through a four-cell 2/3
divider driven by a MASH 1-1 modulator. Its time-to-digital converter is a first-order continuous-time
sigma-delta modulator: the PFD pulse is integrated as charge, quantised by seven StrongARM comparators
at 125 MHz and fed back through a current DAC, so the TDC's quantisation noise is shaped out of the
1 MHz loop band without a fine delay line. A digital PI filter with one IIR pole drives a 10-bit R-2R
DAC on the varactor, a 5-bit MIM bank sets the band, and the oscillator, CML divider cells and output
buffer run from the IP's own 1.8 V to 1.5 V regulator.

```
 vdd18 ─► regulator ─► vreg 1.5 V: vco_core, div23_cml x2, output_buffer          vreg_ok ─► logic
 vdd 1.2 V: bias, ref_buffer, pfd, tdc, div23_cmos x2, div_program_latch, tune_dac, logic

 ref_in ► ref_buffer ► ref_clk ─┬──────────────► pfd ─up/dn─► tdc_integrator ─► tdc_comparator x7 ─┐
                                │                 ▲                 ▲                              │ code[6:0]
                                │                 │ div_clk         └──────── tdc_dac ◄────────────┤
                                │                 │                                                ▼
                                │   div23_cmos x2 ◄ cml_to_cmos ◄ div23_cml x2 ◄─┐      logic: loop filter, MASH 1-1,
                                │     ▲ p[3:2], div_hold     ▲ p[1:0]            │      registers, sequencer,
                                │     └── div_program_latch ◄ p[3:0] ◄───────────┼───── lock detector
                                │   coil ══ vco_core ══ vco_bank ◄── band[4:0] ◄─┼───────────┤
                                │              │            ▲ vtune              │           │
                                │              │       tune_dac ◄── tune[9:0] ◄──┼───────────┘
                                │              ├─────────────────────────────────┘
                                │              └──► output_buffer ──► out_p, out_n
                                └──► logic (ref_clk)
```

## Results

Every row of the specification, with its limit and where its figure comes from. "Schematic" means
transistor netlists with estimated wire loads and no extracted layout, and "model" the real-number model
and linear loop fitted to the schematic at the same corner. The vco, model and logic figures are from a
local run of .ci/run on a clean clone of commit c4ef001 (vco at tt and slow; at fast from the run on
1416ab2, as that corner timed out, see below). The model's figures equal the earlier runs' except at fast,
where the divider with its program latch measures a latency of 67.6 ps and the worst seeded lock and the
chirp error moved (34.74 to 31.76 us, 39.8 to 41.1 kHz). The loop rows are from hand runs of
`signoff sim signoff/scarlo.toml loop --corner CORNER` at the three corners with the bench and circuits as
committed, the divider's program latch included. Rows not met are listed in signoff/pending, which CI
prints.

| Row | Limit | tt / slow / fast | From | Bench | Status |
| --- | --- | --- | --- | --- | --- |
| Output range, low end | at most 3.60 GHz | 3.399 / 3.264 / 3.547 GHz | schematic (bank not yet drawn) | vco | met on the schematic |
| Output range, high end | at least 3.74 GHz | 3.961 / 3.809 / 4.123 GHz | schematic | vco | met on the schematic |
| Band overlap | at least 50 MHz | 74.4 / 60.8 / 89.2 MHz | schematic | vco | met on the schematic |
| Power | at most 50 mW | 28.98 / 24.70 / 34.55 mW for the analog blocks; the logic's power is not yet estimated | schematic | loop (transistor run, hand) | pending: the power bench |
| Reference spur | at most -40 dBc | not built yet | | | pending |
| Reference spur over mismatch | at most -40 dBc | not built yet | | | pending |
| Supply spur | at most -40 dBc | not built yet | | | pending |
| Integrated jitter | at most 2 ps | 1.055 / 1.049 / 1.068 ps | model (estimate from simulated sensitivities and device noise) | model | met |
| Bandwidth, least | at least 0.8 MHz | 0.829 / 0.834 / 0.824 MHz | model | model | met |
| Bandwidth, greatest | at most 1.2 MHz | 1.158 / 1.168 / 1.149 MHz | model | model | met |
| Peaking | at most 2 dB | 1.69 / 1.70 / 1.69 dB | model | model | met |
| Lock time | at most 40 us | 35.04 / 32.79 / 31.76 us | model | model | met |
| Chirp error | at most 150 kHz | 40.9 / 40.2 / 41.1 kHz | model | model | met |
| Failed band search flagged | flag = 1 | 1 / 1 / 1 | model | model | met |
| TDC in-band noise (stretch) | at most 0.5 ps | 0.238 / 0.233 / 0.240 ps | model | model | printed only, met |
| Fractional spur (stretch) | at most -40 dBc | -55.0 / -55.0 / -55.0 dBc | model | model | printed only, met |
| Lock on transistors, typical | at most 20 ps | 11.15 ps | settling run: behavioural oscillator and divider, the rest schematic | loop (hand run) | met |
| Lock on transistors, every corner | at most 20 ps | 11.15 / 15.81 / 5.30 ps | settling run | loop (hand runs) | met |
| Transistor run count, typical | 0 periods | 0 | schematic, whole IP | loop (transistor runs, hand) | met |
| Transistor run sign, typical | 1 | 1 (0.385 MHz for 100 ps) | schematic, whole IP | loop (transistor runs, hand) | met |
| Transistor run count, every corner | 0 periods | 0 / 0 / 0 | schematic, whole IP | loop (hand runs) | met |
| Transistor run sign, every corner | 1 | 1 / 1 / 1 | schematic, whole IP | loop (hand runs) | met |
| Model against transistors | at most 20% | 19.3 / 5.8 / 3.9% | model against schematic | loop (hand runs) | met |
| Logic bench failures | 0 | 0 (17 cases) | RTL around the model, Icarus | logic | met |
| Logic bench cases | at least 12 | 17 | RTL around the model, Icarus | logic | met |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus | logic | met |
| Setup and hold slack, violations | 0 | not built yet | | | pending |

A local run of .ci/run on a clean clone of c4ef001 (the program latch in, 8 cores, with hand runs of the
divider bench beside it) took 101 minutes and ended SIGNOFF FAIL on one cause: the vco bench at fast
passed its 20-minute time-out under that load, so range_low, range_high and band_overlap had no fast
value (their tt and slow values equal the earlier run's). The vco bench's time-out is now 40 minutes.
Everything else in that run came out as listed: the loop rows at the three corners equal the hand runs'
in the table, the logic bench passed its 17 cases, both planted slips (the logic's, and the TDC DAC's
units at half current) were caught, and only the rows of signoff/pending failed otherwise. The landing
CI of 63c024c, before the latch, passed.

The closed loop on transistors would take about 11 hours a corner at the oscillator's 5 ps time step
(whole_run_minutes = 676 at tt), so the loop bench uses the two-run scheme. The logic is compiled with the
preset band, tuning code, integrator, gain and channel as its reset values, so no register is written in
any run, and the divider is released on the third reference edge after reset (20.1 ns). The preset comes
from short runs of a reduced deck (regulator, bias, oscillator with bank and tuning DAC, held divider and
output buffer): the two end bands, then the nearest band at two codes, side by side. A last reduced-deck
run with the reference buffer and the logic goes from reset to the divider's first edge. It gives the
oscillator's frequency with the divider running, which moves the code by what the release changes, and the
first edge's offset. With the moduli the logic gives after the release, that offset sets how far the
reference is advanced from the first edge after the release, so that the divider's mean offset over
sixteen periods starts at zero as in a settled loop. Runs that start from an operating point take it as
initial conditions: the release run's is solved with the helper source on vreg at the regulator's own
output, and the whole IP's with the helper at 1.5 V, starting from the release run's solution.

Its settling run keeps the reference buffer, TDC, tuning DAC and bias as transistors, puts the bank's
measured load on vtune as a capacitor, and replaces the oscillator and divider with behavioural models
fitted at the same corner. It locks at N = 29.625, whose MASH 1-1 sequence repeats every 16 cycles, starts
with the divider's natural offset after the release, advances the reference by 100 ps 0.2 us after the
release and runs 2.0 us more; phase_error_ps is the largest of the last four 16-cycle means. Its two
transistor runs simulate the whole IP with the logic in d_cosim for 10.5 reference cycles after the
release, started from the whole IP's operating point at the preset, and step the reference by +100 ps in
one and -100 ps in the other 3.5 cycles after the release. count_errors counts divider periods whose
oscillator count differs from the programmed modulus, and correction_sign is the sign of the difference
of the two frequency changes (last four periods less the first two after the step) against the
difference of the errors the TDC saw. The bench prints that change beside the one the model bench's
linear loop predicts and the real-number model's own, run at the same preset, steps and windows and
aligned the same way from its own first edge, which gives model_error_pct.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The plot shows each cycle's offset (grey) and its 16-cycle means in the settling run at tt of the local CI
run; benches/plots.py drew it from the offsets the loop bench writes (offsets.txt in its run folder).

| Loop bench part (CPU minutes, hand runs, one ngspice thread, three corners side by side) | tt | slow |
| --- | --- | --- |
| Preset: reduced-deck oscillator runs, operating points, bank load | 11.68 | 11.29 |
| Settling run | 34.80 | 30.61 |
| Transistor run, advanced / retarded | 35.95 / 35.97 | 30.82 / 31.49 |
| Whole bench | 130.74 | 114.32 |

Each of the loop bench's runs still takes about 30 CPU minutes against the 20 that CI's budget allows it,
and the whole bench about 115 a corner, so CI passes its 300 CPU minutes; this is open in signoff/pending.

A start-up bench of bias, regulator, oscillator and divider from a 1 us supply ramp
(benches/startup_chain.sp, `make startup_chain CORNER=slow`) is written; its runs have not yet finished
at slow or fast (doc/failures/startup-chain-fast-timestep.md), so the first div_clk edge after a supply
ramp is not yet measured.

## Departures from the plan

| Change | Reason |
| --- | --- |
| The PFD has a reset port (`pfd: ref div rst up dn vdd vss`) and the logic a `pfd_rst` output, released on the reference's falling edge after `div_hold` | reference edges during the divider hold would otherwise leave UP set and cost a cycle on release (review case R2.5) |
| The TDC integrator has a reset port on the same signal (`tdc_integrator: up dn rst dac_p dac_n out_p out_n ibias vdd vss`), which shorts its outputs and its virtual grounds in pairs | the modulator then starts from zero charge at every release, where it otherwise started from whatever the hold left |
| A leaf `tdc_ladder` holds the comparators' rppd threshold ladder | the plan's block table places the ladder in no block |
| CONTROL bit 3 skips the 64-cycle bias fast start | the loop bench starts from a settled operating point and saves 0.5 us of transistor simulation |
| The MASH restarts on the divider hold, loading the held channel word at the first div_clk edge | without it the first cycles after release ran at the previous word |
| The vco bench runs 33 codes on seven bands and three codes on the rest | every curve is monotonic, and the full grid takes about an hour a corner |
| div23_cml has hold ports (`clk_p clk_n out_p out_n mod_in_p mod_in_n mod_out_p mod_out_n p hold hold_clock force_q force_mod force_s ibias vreg vdd vss`), and div_clk rises with cell 2's mod_out | the held chain must start from a known state in every latch, the CML ones included (review case R4.1) |
| A leaf `div_program_latch` passes p[3:0] to the divider cells only while cell 4's output f5 is low or the chain is held (`div_program_latch: p3 p2 p1 p0 f5 hold q3 q2 q1 q0 vdd vss`) | at the fast corner the logic's new bits reached cell 1 inside its reading window, 0.6 cycles after the div_clk edge, and the chain miscounted; the logic now has about 15 oscillator cycles after div_clk to settle p |
| A leaf `tdc_strobe` buffers the comparators' strobe from ref_clk | the PFD's reference input then sees only its own buffer, matched to the divider input's (R4.3) |
| The tuning DAC has four thermometer-coded top bits over a six-bit R-2R ladder | the plain ladder's mid-scale step had a sigma of 1.08 LSB (R4.8) |
| regulator.spice holds the loop as `regulator_loop` with its feedback tap and amplifier input as ports, and `regulator` joins them | the regulator bench opens the loop there for its loop-gain probe |
| CONTROL bit 4 bypasses calibration, and the logic takes its register presets as reset parameters | the transistor runs start in lock with no register write (R4.2) |
| Kp is 7.05 LSB a 50 ps unit instead of 6.95 | the model bench's loop with the measured DAC pole (14 to 20 MHz with the bank's load) left 1.5% below the bandwidth's lower limit |
| The loop bench locks at N = 29.625 and steps the reference by 100 ps, then runs 2.0 us | at a fraction of 5/8 the MASH repeats every 16 cycles, so the 16-cycle windows of the lock figure hold no MASH pattern (review case R3.1) |
| The TDC bench runs by hand (`make tdc`) | no row reads it |

## Using it

Two commands do the whole set-up on a fresh machine with the EDA tools below:

| Command | What it does |
| --- | --- |
| `make loop` | Builds the co-simulated logic and runs the closed loop at the typical corner, printing its lock figures |
| `make check` | Builds everything, runs the tests of the measurement code and the logic, then `signoff run signoff/scarlo.toml`, and prints signoff/pending; this is what `.ci/run` calls |

`make vco`, `make tdc`, `make divider`, `make regulator`, `make tune_dac` and `make startup` run one
block bench at one corner (`CORNER=slow` or `CORNER=fast` for the others); `make tune_dac_mismatch` runs
the DAC bench over 30 fixed-seed mismatch samples. `make logic` lints and synthesises the logic and runs
its Icarus tests and the logic bench, and `make logic-faults` checks that the tests catch each planted bug
of tests/faults.

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Yosys, the IHP SG13G2
PDK under `PDK_ROOT`, Python 3 with numpy, scipy, matplotlib and pytest, and the sign-off command
`signoff`. Sign-off is `signoff run signoff/scarlo.toml`; its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
signoff/pending, which CI prints.

## Layout of the repository

| Folder | Holds |
| --- | --- |
| circuits/ | one leaf block a file, and the instance-only levels vco, divider, tdc and scarlo |
| benches/ | ngspice decks, the command benches' scripts and their measurement code |
| rtl/ | synthesisable SystemVerilog, top scarlo_core, and the co-simulation wrapper |
| model/ | real-number SystemVerilog block models with their scenario bench and runner, the linear loop, the noise budget, and the settling run's behavioural divider |
| tb/ | the logic's unit tests, the logic bench closed around the model, and the Icarus reset test |
| signoff/ | scarlo.toml, the locked limits copies, pending |
| doc/ | datasheet, design review, logic notes, failures/, plots |
| tests/ | tests of the measurement code; cases/ holds own inputs, faults/ the planted test bugs |
