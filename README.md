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
and linear loop fitted to the schematic at the same corner. Every figure in the table is from one local
run of .ci/run on a clean clone of commit c53b22b (8 cores, shared with other simulations, so its wall
time is long). Its circuits are those of 2c94a20, with the later bench, model and logic changes. For the
lock time and chirp error that run kept only the worst and least figures, which equal the slow and fast
figures of the run on 2c94a20, so those two rows' tt figures are from the run on 2c94a20. Rows not met are listed in signoff/pending, which CI prints, with their reasons.

| Row | Limit | tt / slow / fast | From | Bench | Status |
| --- | --- | --- | --- | --- | --- |
| Output range, low end | at most 3.60 GHz | 3.399 / 3.244 / 3.558 GHz | schematic (bank not yet drawn) | vco | met on the schematic |
| Output range, high end | at least 3.74 GHz | 3.961 / 3.791 / 4.129 GHz | schematic | vco | met on the schematic |
| Band overlap | at least 50 MHz | 74.4 / 61.1 / 88.3 MHz | schematic | vco | met on the schematic |
| Power | at most 50 mW | 29.33 / 24.43 / 35.16 mW for the analog blocks; the logic's power is not yet estimated | schematic | loop (transistor run) | pending: the power bench |
| Reference spur | at most -40 dBc | not built yet | | | pending |
| Reference spur over mismatch | at most -40 dBc | not built yet | | | pending |
| Supply spur | at most -40 dBc | not built yet | | | pending |
| Integrated jitter | at most 2 ps | 1.412 / 1.492 / 1.392 ps (worst of 16 MASH records a channel) | model (estimate from simulated sensitivities and device noise) | model | met |
| Bandwidth, least | at least 0.8 MHz | 0.916 / 0.964 / 0.915 MHz | model, from the trimmed gains over seven channels and three seeds | model | met |
| Bandwidth, greatest | at most 1.2 MHz | 1.011 / 1.089 / 0.973 MHz | model, as above | model | met |
| Peaking | at most 2 dB | 1.59 / 1.56 / 1.58 dB | model, as above | model | met |
| Lock time | at most 40 us | 35.31 / 35.36 / 34.04 us | model, 21 seeded cold starts | model | met |
| Chirp error | at most 150 kHz | 42.0 / 44.3 / 40.3 kHz | model | model | met |
| Failed band search flagged | flag = 1 | 1 / 1 / 1 | model | model | met |
| TDC in-band noise (stretch) | at most 0.5 ps | 0.241 / 0.232 / 0.239 ps | model | model | printed only, met |
| Fractional spur (stretch) | at most -40 dBc | -44.7 / -44.6 / -45.6 dBc | model, from the real-number model's output phase | model | printed only, met |
| Lock on transistors, typical | at most 20 ps | 16.36 ps (tail 1.73 ps from the fitted loop, 2 ps allowed) | settling run: behavioural oscillator and divider, the rest schematic | loop | met |
| Lock on transistors, every corner | at most 20 ps | 16.36 / 16.96 / 10.37 ps (tails 1.73 / 1.19 / 0.89 ps off) | settling run | loop | met |
| Transistor run count, typical | 0 periods | 0 (moduli 27 to 30 counted) | schematic, whole IP | loop (transistor runs) | met |
| Transistor run sign, typical | 1 | 1 (0.299 MHz for 100 ps) | schematic, whole IP | loop (transistor runs) | met |
| Transistor run count, every corner | 0 periods | 0 / 0 / 0 (started within 1.0 ps and 0.11 MHz of lock) | schematic, whole IP | loop | met |
| Transistor run sign, every corner | 1 | 1 / 1 / 1 (0.299 / 0.264 / 0.345 MHz for 100 ps) | schematic, whole IP | loop | met |
| Model against transistors | at most 20% | 8.0 / 18.0 / 15.0% (worst of correction, peak and settling time, the model at the transistor runs' MASH start) | model against schematic | loop | met |
| Logic bench failures | 0 | 0 (28 cases) | RTL around the model, Icarus | logic | met |
| Logic bench cases | at least 12 | 28 | RTL around the model, Icarus | logic | met |
| Unknown outputs after reset | 0 | 0 | RTL in Icarus | logic | met |
| Setup and hold slack, violations | 0 | not built yet | | | pending |

That run took 106 minutes of wall time on 8 cores that other simulations were sharing (289 CPU minutes
in all), and ended SIGNOFF OPEN: every row that failed is listed in signoff/pending. Both planted slips
were caught: the logic's (loss of lock armed in calibration) with 21 failed logic bench cases, and the TDC
DAC's units at half current with bandwidth_high at 2.19 / 2.35 / 2.19 MHz. The commits after it change
documents and signoff/pending, and make logic-figures, which now also fails when the reset test fails
on a problem other than unknown outputs (checked by hand on the clean tree, on a copy with the planted
logic slip, which still gives failures = 21, and on a copy with such a problem; .ci/run has not run on it).

The tuning reference, the band driver, the spur benches and the output buffer repair are on branch
work-int. Its local run of .ci/run on 88fde98 took 110 minutes (432 CPU minutes) and ended SIGNOFF FAIL on
two items: lock_typical, whose settling tail at tt was 2.47 ps off the fitted loop because the tuning
DAC's code-dependent load moves vtref under the tuning reference's slow servo, and the planted regulator
slip, whose supply_spur run errored at fast. So main keeps the circuits of c53b22b until those are mended
and the CI time is cut. The drawn bank, with its extraction collapsed into exactly parallel devices, is
on branch work-bank3.

| Bench | CPU minutes, tt / slow / fast |
| --- | --- |
| vco | 7.9 / 8.3 / 12.2 |
| model | 7.6 / 7.7 / 8.5 |
| loop | 61.4 / 48.5 / 96.1 |
| faults (model at three corners, logic) | 8.1 to 9.0 a corner, and the logic bench |

The loop bench's figures at fast include 16.4 CPU minutes for the whole IP's operating point (solved
through the stronger shunt) and 22.8 for each transistor run, against 13.2 at tt; part of that is the
load on the machine during the run. The benches took about 265 CPU minutes together, and the builds,
unit tests (4 minutes) and logic tests add the rest.

The closed loop on transistors would take about 11 hours a corner at the oscillator's 5 ps time step, so
the loop bench uses the two-run scheme. It starts with the model bench's own block runs at its corner
(oscillator, tuning DAC, TDC and divider, without the noise runs), so the model it compares with carries
that corner's fit, and the preset band and code come from the fitted tank. The logic is compiled with the
preset band, tuning code, integrator, gain, channel and MASH start as its reset values, so no register is
written in any run, and the divider is released on the second reference edge after reset (9.1 ns, with the
reference rising at 1 ns). A reduced-deck run (regulator, bias, oscillator with bank and tuning DAC,
divider and output buffer, reference buffer and the logic) goes from reset to the transistor runs' step,
with the tuning and band pins held at the preset. It gives the first divider edge's offset, the
oscillator's frequency over the divider periods before the step, which moves the code, and vreg's mean
over the same window, which is the regulator's own output with the oscillator and divider running (it
sits 3 to 7 mV above the operating point's at tt and slow). The divider's first period after the release
depends on the oscillator's phase there, and at slow the reduced deck and the whole IP fall one cycle
apart, so a short run of the transistor runs' own deck to just past the first divider edge gives the edge
that counts. With the moduli the logic gives after the release, that edge's offset sets how far the
reference is advanced from the first edge after the release, so that the divider's mean offset over
sixteen periods starts at zero as in a settled loop. The whole IP's operating point is solved with nothing holding vreg
and must lie within 5 mV of the reduced deck's; a solution with a helper on vreg serves only as its
guesses.

Its settling run keeps the reference buffer, TDC, tuning DAC and bias as transistors, puts the bank's
measured load on vtune as a capacitor, and replaces the oscillator and divider with behavioural models
fitted at the same corner. It locks at N = 28.875, steps the reference by 100 ps on the fourth reference
edge after the release, as the transistor runs do, and runs 2.0 us after the release (about 250 cycles).
div_clk comes from cml_to_cmos fed by a copy of cell 2's output, as in the
decks that fit the TDC. phase_error_ps is the largest of the last four 16-cycle means. The bench prints
those means beside the fitted linear loop's over the same windows (the DAC pole, the logic's gains, the
oscillator's slope at the preset, and the TDC's gain and offset fitted at three fixed offsets at the
corner), started at the settling run's
own mean offset before the step, and withholds the figure when they differ by more than 2 ps
plus the MASH pattern's spread or decay more slowly than the loop's. Every divider period of the run is
also held against the fitted oscillator table integrated over v(vtune), so a lost oscillator event
withholds it too.

Its two transistor runs simulate the whole IP with the logic in d_cosim for 10.5 reference cycles after
the release, started from the whole IP's operating point at the preset, and step the reference by +100 ps
in one and -100 ps in the other 3.5 cycles after the release. Before the step each run prints vreg, the
divider's mean offset over the MASH pattern (the alignment's own target, zero) and the oscillator's mean
frequency error, and the bench withholds the count, sign and model figures beyond 5 mV, 50 ps or 0.5 MHz.
The whole IP's first divider edge after the release is printed before the alignment and must fall within
-0.5 to +1.5 oscillator cycles of the model's, which counts its first period from the first oscillator
edge after the release. The MASH restarts its first
accumulator at 7/16, so the counted periods hold moduli 27, 28, 29 and 30 (p2 toggles and p1p0 takes
every value); the bench prints the set and withholds count_errors if one is missing. count_errors counts
divider periods whose oscillator count differs from the programmed modulus, and correction_sign is the
sign of the difference of the two frequency changes (last four periods less the first two after the step)
against the difference of the errors the TDC saw. model_error_pct is the worst of three comparisons of the
real-number model, run at the same preset, MASH start (7/16), gain word, steps, windows and alignment: its
frequency change against the transistor runs', and its peak and 20% settling time against the settling
run's. The model prints its moduli after the release, and the bench withholds model_error_pct when they
differ from the transistor runs'.

The release run goes on for four reference cycles past the step with the tuning pins moved up by 32
codes, and reads the whole IP's oscillator over each cycle. Against the fitted table and the DAC pole
this gives whole_oscillator_gain_ratio, the whole IP's oscillator gain as a share of the table's (about
0.91 at tt). The gain trim measures the oscillator itself, so a calibrated loop trims this out, but the
transistor runs start from the table's gain word and keep it. The bench prints the pair's correction
beside the linear loop's at the corner's fitted loop gain and again with the whole IP's gain, with the
ratio of each, and the model's runs against the transistor pair take the whole IP's gain at the preset
band (doc/failures/loop-correction-gain.md). The advanced run also saves the comparators' strobe and the
code bits, and the bench prints the longest strobe-to-code time and what is left of the half cycle before
the logic registers the code.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The plot shows each cycle's offset (grey), its 16-cycle means and the fitted linear loop in the settling
run at tt of the local CI run on 2c94a20 (schematic with behavioural oscillator and divider);
benches/plots.py drew it from the offsets the loop bench writes (offsets.txt in its run folder).

| Loop bench part (CPU minutes, local run of .ci/run on 2c94a20, one ngspice thread a run) | tt | slow | fast |
| --- | --- | --- | --- |
| Block runs of the model bench (oscillator, tuning DAC, TDC, divider) | 3.22 | 3.16 | 3.32 |
| Logic builds and timing run, release run to the step | 7.72 | 3.62 | 4.88 |
| Whole IP's operating point | 1.03 | 0.88 | 13.70 |
| First divider edges: the whole IP's and the settling deck's, side by side | 3.13 | 4.92 | 3.56 |
| Settling run | 11.10 | 10.34 | 10.95 |
| Transistor run, advanced / retarded | 10.77 / 10.71 | 8.05 / 8.09 | 15.13 / 15.16 |
| Whole bench | 47.95 | 39.33 | 67.01 |

At fast the whole IP's operating point fails from the release run's values and is solved again from an
operating point with the stronger shunt, which costs about 13 minutes there. At tt the release run's rough
operating point failed since the divider's end-of-cycle gate changed and was solved again with a helper on
vreg as its guess, which put about 3 minutes on the release run.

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
| The loop bench locks at N = 28.875 and steps the reference by 100 ps on the transistor runs' edge, then runs 2.0 us | N_int = 28 exercises p2 and every value of p1p0 (review cases R6.9, R6.15), the MASH repeats within 16 cycles there, and the MASH swing of about 210 ps plus a larger step would pass the TDC's 350 ps full scale |
| The logic has a reset parameter for the MASH's first accumulator start (MASH_START_RESET, one half by default), and the loop bench builds it at 7/16 | at 28.875 the ten counted periods after the release then hold moduli 27 to 30; from one half no 27 comes within them |
| The CML cells' hold switches are npn13G2 devices, not sg13_hv MOS or cascodes | a thick-oxide switch needed about ten times the width to take the tail from the clock; no thin-oxide device of the CML cells now sees the 1.5 V rail (R6.11) |
| The second flop of the reset and vreg_ok synchronisers clocks on ref_clk's falling edge | a preset logic then releases the divider on the second reference edge after reset, not the third; a release on the first would pass rst_n through a single flop |
| A loop bench check that fails withholds only the figures it bears on (the start bounds and the counted set for count and sign, the tail check and lost oscillator events for the lock figure, the model's channel for the agreement) | the other rows are still judged, and a withheld figure fails its row with the reason printed |
| The TDC bench runs by hand (`make tdc`) | no row reads it |
| The TDC decks of the model and TDC benches take the integrator's and the DAC's currents from the bias cell, and the loop bench takes the corner's fit at three fixed offsets | with ideal 50 uA sources the TDC read zero up to 10 ps away from where the settling run settled (doc/failures/tdc-fit-bias-and-shunt.md); a second fit on the channel's MASH pattern overloaded the TDC and was removed (doc/failures/loop-settling-slower-than-fit.md) |
| Switching the calibration bypass on outside HOLD sends the sequencer back to HOLD, and the loop then closes on the channel register's word | the bypass closed the loop on a stale word, up to modulus 32 in a chirp (review case R7.1, doc/failures/logic-bypass-stale-word.md) |
| The release run goes on four cycles past the step with the tuning pins 32 codes up | the whole IP's oscillator gain at the preset explains the transistor pair's correction (R7.3) |
| The transistor runs are aligned on the whole IP's own first divider edge, from a short run of their own deck | the divider's first period depends on the oscillator's phase at the release, and at slow the reduced deck's edge came one oscillator cycle early (doc/failures/loop-slow-first-period-phase.md) |

## Using it

Two commands do the whole set-up on a fresh machine with the EDA tools below:

| Command | What it does |
| --- | --- |
| `make loop` | Builds the co-simulated logic and runs the closed loop at the typical corner, printing its lock figures |
| `make check` | Builds everything, runs the tests of the measurement code and the logic, then `signoff run signoff/scarlo.toml`, and prints signoff/pending; this is what `.ci/run` calls |

`make vco`, `make tdc`, `make divider`, `make regulator`, `make tune_dac` and `make startup` run one
block bench at one corner (`CORNER=slow` or `CORNER=fast` for the others); `make tune_dac_mismatch` runs
the DAC bench over 30 fixed-seed mismatch samples. `make divider` and `make startup` write their sg13_lv
stress includes again with benches/stress.py before they run. `make nodesets` writes the regulator and
divider benches' node guesses at fast again from each bench's own shunted operating point, and `make
nodesets NODESETS=check` refuses a guess for a node that the deck no longer has. `make logic` lints and synthesises the logic and runs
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
