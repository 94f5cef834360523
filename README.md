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
 vdd 1.2 V: bias, ref_buffer, pfd, tdc, div23_cmos x2, tune_dac, logic

 ref_in ► ref_buffer ► ref_clk ─┬──────────────► pfd ─up/dn─► tdc_integrator ─► tdc_comparator x7 ─┐
                                │                 ▲                 ▲                              │ code[6:0]
                                │                 │ div_clk         └──────── tdc_dac ◄────────────┤
                                │                 │                                                ▼
                                │   div23_cmos x2 ◄ cml_to_cmos ◄ div23_cml x2 ◄─┐      logic: loop filter, MASH 1-1,
                                │     ▲ p[3:2], div_hold     ▲ p[1:0]            │      registers, sequencer,
                                │     └───────────────────── p[3:0] ◄────────────┼───── lock detector
                                │   coil ══ vco_core ══ vco_bank ◄── band[4:0] ◄─┼───────────┤
                                │              │            ▲ vtune              │           │
                                │              │       tune_dac ◄── tune[9:0] ◄──┼───────────┘
                                │              ├─────────────────────────────────┘
                                │              └──► output_buffer ──► out_p, out_n
                                └──► logic (ref_clk)
```

## Results

Every row of the specification, with its limit and where its figure comes from. "Schematic" means
transistor netlists with estimated wire loads and no extracted layout; the runs are `signoff sim
signoff/scarlo.toml BENCH --corner CORNER` (or `signoff run`, which runs every bench at every corner).
Rows not met are listed in signoff/pending, which CI prints.

| Row | Limit | Figure | Corner | From | Run | Status |
| --- | --- | --- | --- | --- | --- | --- |
| Output range, low end | at most 3.60 GHz | 3.399 / 3.264 / 3.547 GHz | tt / slow / fast | schematic (bank not yet drawn) | vco bench | met on the schematic |
| Output range, high end | at least 3.74 GHz | 3.961 / 3.809 / 4.123 GHz | tt / slow / fast | schematic | vco bench | met on the schematic |
| Band overlap | at least 50 MHz | 74.4 / 60.9 / 89.1 MHz | tt / slow / fast | schematic | vco bench | met on the schematic |
| Power | at most 50 mW | 28.4 mW for the analog blocks; the logic's power is not yet estimated | tt | schematic | loop bench's transistor run (`signoff sim ... loop --corner tt`) | pending: the power bench and the logic's power from the flow |
| Reference spur | at most -40 dBc | not built yet | | | | pending |
| Reference spur over mismatch | at most -40 dBc | not built yet | | | | pending |
| Supply spur | at most -40 dBc | not built yet | | | | pending |
| Integrated jitter | at most 2 ps | not built yet | | model | | pending |
| Bandwidth | 0.8 to 1.2 MHz | not built yet | | model | | pending |
| Peaking | at most 2 dB | not built yet | | model | | pending |
| Lock time | at most 40 us | not built yet | | model | | pending |
| Chirp error | at most 150 kHz | not built yet | | model | | pending |
| Failed band search flagged | flag = 1 | not built yet | | model | | pending |
| TDC in-band noise (stretch) | at most 0.5 ps | not built yet | | model | | printed only |
| Fractional spur (stretch) | at most -40 dBc | not built yet | | model | | printed only |
| Lock on transistors, typical | at most 20 ps | 14.4 ps | tt | settling run: behavioural oscillator and divider, the rest schematic | loop bench's settling deck at tt, by hand and in a local run of .ci/run | met |
| Lock on transistors, every corner | at most 20 ps | 14.4 / 20.57 / 10.4 ps | tt / slow / fast | settling run | loop bench in a local run of .ci/run (fast also through `signoff sim`) | not met at slow; pending |
| Model against transistors | at most 20% | not built yet | | | | pending |
| Logic bench failures | 0 | not built yet | | | | pending |
| Logic bench cases | at least 12 | not built yet | | | | pending |
| Unknown outputs after reset | 0 | 0 | | RTL in Icarus | logic bench | met |
| Setup and hold slack, violations | 0 | not built yet | | | | pending |

The closed loop on transistors would take about 13 hours a corner at the oscillator's 5 ps time step
(whole_run_minutes = 768 at tt, the transistor run's CPU time scaled to the whole run), so the loop bench
uses the two-run scheme. Its settling run keeps the reference buffer, TDC, tuning DAC and bias as
transistors, puts the bank's measured load on vtune as a capacitor, and replaces the oscillator and
divider with behavioural models fitted at the same corner (the oscillator's frequency against vtune from the bench's own transistor runs of the
whole IP, the divider with the transistor chain's one-period latency); it gives phase_error_ps. It runs
0.2 us after the loop closes, then advances the reference by 200 ps and runs 4.0 us more, not the 2.0 us
first planned: the designed loop itself still shows 20.3 ps in the first of four windows ending 2.0 us
after such a step, and 1.3 ps at 4.0 us, while the MASH's own phase error moves each 16-cycle mean by up
to about 16 ps (model/loop_step.py, finding R3.1 of doc/design_review.rst). At tt the settling deck, run
by hand, gave 14.4 ps in the last four windows (8.6, 14.4, 3.3 and -6.8 ps) with no missing divider edge.
In the local run of .ci/run the tt figure was the same, and at slow the windows sat about 10 ps late on
average (13.6, 20.6, 10.4 and 0.3 ps, so 20.57 ps), close to
the TDC's own offset of -19.6 ps on its bench at slow; the loop settles to the TDC's zero, so that offset
is the next thing to remove for lock_corners. At fast the windows gave 10.4 ps.

![Lock transient at tt](doc/plots/lock_transient_tt.png)

The plot shows each cycle's offset (grey; the MASH spreads it over about 500 ps) and its 16-cycle means
after the 200 ps step at 0.3 us, from the same hand run; benches/plots.py drew it from the offsets the
loop bench computes (offsets.txt in a loop run's folder).

Its transistor run simulates the whole IP with the logic in d_cosim for fourteen reference cycles after
the divider's release and advances the reference by 1 ns 3.5 cycles after the release. It gives
count_errors (divider periods whose oscillator count differs from the programmed modulus), correction_sign
and correction_mhz (the oscillator's mean frequency over the last four periods less that over the first two
after the step, with its sign against the offset the TDC saw). At slow and fast it counted every period
right and moved the oscillator the right way: +0.92 MHz for a divider 288 ps late at slow and +0.43 MHz
for 1186 ps late at fast. At tt it also counted every
period right, but the divider's first edge after the release came 2.3 ns early, so after the step it was
still 1189 ps early, far beyond the TDC's 350 ps full scale, and the oscillator moved +0.38 MHz, the wrong
sign; this is open in signoff/pending. The analog blocks drew 28.4 mW at tt. In a local run of .ci/run (59 minutes
on 8 cores) the whole loop bench took 76.0 / 77.1 / 85.3 CPU minutes at tt / slow / fast, of which the
transistor run took 37.8 / 28.9 / 42.9.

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
| The loop bench runs 4.0 us after its phase step | see the results above |
| The TDC offset sweep runs by hand (`make tdc`) | it takes about 35 minutes a corner and no row reads it |

## Using it

Two commands do the whole set-up on a fresh machine with the EDA tools below:

| Command | What it does |
| --- | --- |
| `make loop` | Builds the co-simulated logic and runs the closed loop at the typical corner, printing its lock figures |
| `make check` | Builds everything, runs the tests of the measurement code and the logic, then `signoff run signoff/scarlo.toml`, and prints signoff/pending; this is what `.ci/run` calls |

`make vco`, `make tdc`, `make divider`, `make regulator` and `make startup` run one block bench at one
corner (`CORNER=slow` or `CORNER=fast` for the others).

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
| model/ | behavioural models and loop calculations |
| tb/ | the logic's tests and the Icarus reset test |
| signoff/ | scarlo.toml, the locked limits copy, pending |
| doc/ | design review, logic notes, failures/, plots |
| tests/ | tests of the measurement code; cases/ holds own inputs |
