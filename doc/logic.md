# SCARLO logic

The logic closes the loop between the TDC and the tuning DAC and sets the divider modulus for every divider cycle. It is synthesisable SystemVerilog in rtl/ with scarlo_core as its top. Everything runs on ref_clk except the MASH, which runs on div_clk because each div_clk cycle is the cycle whose modulus it sets. This first version contains the registers, the start-up sequencer, the loop filter, the lock detector and the MASH. Band search, gain trim and the chirp ramp are not built yet, but their register addresses and state codes are reserved.

| Module | Clock | Function |
| --- | --- | --- |
| scarlo_registers | ref_clk | register port, channel word holding register, status |
| scarlo_sequencer | ref_clk | bias fast start, divider and PFD release, filter enable |
| scarlo_loop_filter | ref_clk | gain normalisation, PI, IIR pole, tuning code |
| scarlo_lock_detect | ref_clk | lock and loss of lock |
| scarlo_mash | div_clk | MASH 1-1 with dither, divider program bits |
| scarlo_reset_sync, scarlo_sync | both | reset release and two-flop synchronisers |
| scarlo_cosim | both | d_cosim wrapper with one input and one output vector |

## Normal operation

After reset, bias_rst stays high for 64 reference cycles while the divider and the PFD are held. Setting the fast-start skip bit ends this at once; the loop bench uses it because its operating point is already settled. The sequencer then waits in HOLD with the filter frozen at its preset, so tune equals the preset code. Software writes the channel word and applies it, writes the presets and sets loop_enable. Once the synchronised vreg_ok is also high, div_hold is released on a rising edge of ref_clk and pfd_rst on the falling edge after it, so the PFD starts measuring halfway between reference edges. The filter starts two cycles later, with the first code that the running PFD has produced. The loop therefore closes at the later of the loop_enable write and the end of the fast start, about 66 cycles (0.53 us) after rst_n rises, and never while vreg_ok is low. Clearing loop_enable holds the divider and the PFD again and freezes the filter where it is.

| ref_clk edge | Event |
| --- | --- |
| k (rising) | div_hold falls, state becomes TRACK |
| k + 1/2 (falling) | pfd_rst falls |
| k + 1 (rising) | first reference edge measured by the PFD |
| k + 3/2 (falling) | comparators strobe and hold code for the cycle |
| k + 2 (rising) | code counted and sampled, filter steps selected |
| k + 3 (rising) | integrator, IIR state and tune updated for the first time |

In steady operation a PFD event at rising edge n moves tune at edge n + 2. With the DAC pole this is the three-cycle loop delay that the gains were designed for.

## Register map

Registers are written on a rising edge of ref_clk while reg_we is high. reg_rdata is registered, so it shows the register selected by reg_addr one cycle later. Reserved addresses read 0 and ignore writes.

| Address | Name | Bits | Reset | Meaning |
| --- | --- | --- | --- | --- |
| 0 | CONTROL | [0] loop_enable, [1] polarity, [2] tune override enable, [3] fast-start skip, [8] apply | 0 | apply is write-only and reads 0 |
| 1 | N_WORD | [4:0] N_int, [15:8] fraction[23:16] | 29, 0x66 | integer part must be 28 or 29 |
| 2 | FRAC_LOW | [15:0] fraction[15:0] | 0x6666 | N = N_int + fraction / 2^24 |
| 3 | BAND | [4:0] band | 16 | driven straight to band[4:0] |
| 4 | TUNE_FORCE | [9:0] tuning code | 512 | forced on tune while enabled |
| 5 | PRESET | [15:6] code, [5:0] signed fraction in 1/64 LSB | 0x8000 | loads integrator and IIR state when written |
| 6 | GAIN | [15:0] g, 1.0 = 1024 | 1024 | gain normalisation |
| 7 | BANDWIDTH | [1:0] setting | 0 | scales Kp and Ki together |
| 8 to 10 | | | | reserved for chirp step, length and mode |
| 11 | | | | reserved |
| 12 | STATUS | [3:0] state, [8:4] band, [9] lock, [10] cal_fail, [11] vreg_ok | | read only |
| 13 | TUNE | [9:0] tune | | read only |
| 14, 15 | | | | reserved for the search count and the trimmed gain |

The reset channel word is N = 29.4 (3.675 GHz). Writing N_WORD and FRAC_LOW changes only the ref_clk copy. Writing CONTROL with bit 8 set copies the word into a holding register and toggles a flag, which div_clk synchronises before the MASH loads the word. Keep at least four reference cycles between applies, because the holding register must stay still until the MASH has taken it. While the divider is held the MASH is held in restart: its accumulators are cleared (the first to one half, which centres the divider's phase error from the first cycles), p gives the held word's integer part, and the first div_clk edge after the release loads the held word directly. The MASH takes the reference-side reset, because div_clk is stopped whenever that reset is released.

The preset is a tuning code plus a signed fraction, for example 0x4B00 is code 300 with no fraction. The fraction range of -32/64 to +31/64 keeps the rounded tune at exactly the written code.

The polarity bit says which way the varactor tunes. With polarity 0 (the reset value) a higher code gives a higher frequency, and a positive TDC value (divider late, oscillator slow) raises the code. Set it to 1 if the drawn varactor lowers the frequency with a higher code.

When the tune override is enabled, tune takes the override code on the next edge and the filter state is frozen, so that it does not wind up while the loop is open.

| State code | Name | Used now |
| --- | --- | --- |
| 0 | BIAS_RESET | yes |
| 1 | HOLD | yes |
| 2 | BAND_SEARCH | reserved |
| 3 | ACQUIRE | reserved |
| 4 | GAIN_TRIM | reserved |
| 5 | TRACK | yes |
| 6 | FAILED | reserved |

cal_fail is driven low in this version.

## Loop filter

The comparator code is turned into s = 2c - 7, where c is the number of ones among the seven comparators, so bubbles in the thermometer code do no harm. s is in 50 ps units and positive when the divider lags. Per reference cycle the filter computes

| Step | Equation |
| --- | --- |
| normalisation | e = s g / 1024 |
| integrator | I[n] = I[n-1] + Ki e + ramp, clamped to the tuning range |
| IIR | y[n] = y[n-1] + (3/16)(I[n-1] + Ki e + Kp e - y[n-1]) |
| output | tune = y rounded to an integer, saturated to 0 and 1023 |

The IIR takes the integrator sum before the clamp, and the proportional sum itself is not clamped. The two differ from the clamped values only while the integrator sits at a rail, where tune is saturated anyway. The ramp feed-forward enters the integrator and so reaches the IIR one cycle later. It is tied to 0 until the chirp ramp is built.

| BANDWIDTH | Scale | Kp (LSB per 50 ps unit) | Ki (LSB per unit per cycle) |
| --- | --- | --- | --- |
| 0 | 1.0 | 6.95 | 0.0524 |
| 1 | 0.5 | 3.475 | 0.0262 |
| 2 | 0.75 | 5.21 | 0.0393 |
| 3 | 1.5 | 10.43 | 0.0786 |

The integral zero stays at 0.15 MHz in every setting. With 100 kHz per tuning LSB, setting 0 gives 13.9 kHz of output per ps of phase error.

The integrator and the IIR state are tuning LSBs with 16 fractional bits, which is 26 bits for the integrator and 30 signed bits for the IIR. Both carry an extra half LSB, so that the integer part of the IIR state is already the rounded tuning code. The products of Kp and Ki with g are formed one bit of g per cycle, and the steps for |s| = 1, 3, 5 and 7 are then tabulated. A new g or bandwidth setting is therefore in use about 20 cycles after it is written, and the old one stays in use until then. g can be up to 64 (0xFFFF) without overflow.

The code input is counted and used to select the filter steps before the sampling flop. The comparators switch shortly after the falling edge of ref_clk and hold for the cycle, so this logic has about half a reference cycle, and the synthesis constraints must give code an input delay of half a cycle plus the comparator delay. The cycle from the sampling flop to tune contains one multi-operand sum and the saturation.

## Lock detector

| Condition | Effect |
| --- | --- |
| a 64-cycle window with the sum of s inside -63 to +63 (mean under 50 ps) | lock set |
| 16 cycles in a row with c = 0 or c = 7 | lock cleared |
| filter not running | lock cleared, window restarted |

Lock therefore has hysteresis. A steady error of one unit (50 ps) does not set lock, and only TDC saturation clears it.

## MASH 1-1

Two 24-bit accumulators work modulo 2^24. The first adds the fraction and one LSB of dither from a 23-bit LFSR (x^23 + x^18 + 1). The second accumulates the first accumulator's registered value, and the first stage's carry is delayed one cycle to match, so y = c1 + c2[n] - c2[n-1] is the usual MASH 1-1 sequence one cycle later and the two 24-bit adders work side by side. y lies in -1 to +2, the modulus is N_int + y and p = modulus - 16 is registered on the rising edge of div_clk.

The modulus must stay within 27 to 31. Icarus and other simulators check this with an immediate assertion that calls $error. Under Verilator the check prints a line beginning with `%Error: scarlo_mash` instead, for the reason given under co-simulation, and benches must search their output for it.

## Co-simulation

scarlo_cosim wraps scarlo_core with one 32-bit input vector and one 24-bit output vector, because vlnggen orders separate ports by its own rules. The shim that ngspice compiles into the library sets and tests port bits with an int shift, so neither vector may be wider than 32 bits. reg_rdata is left out for that reason, and the status is seen on the lock, band and tune outputs instead.

The first node listed for a vector in the d_cosim instance is its most significant bit.

| Input node | Vector bit | Signal |
| --- | --- | --- |
| 1 | 31 | ref_clk |
| 2 | 30 | div_clk |
| 3 | 29 | rst_n |
| 4 | 28 | vreg_ok |
| 5 to 11 | 27 to 21 | code[6] to code[0] |
| 12 | 20 | reg_we |
| 13 to 16 | 19 to 16 | reg_addr[3] to reg_addr[0] |
| 17 to 32 | 15 to 0 | reg_wdata[15] to reg_wdata[0] |

| Output node | Vector bit | Signal |
| --- | --- | --- |
| 1 to 10 | 23 to 14 | tune[9] to tune[0] |
| 11 to 15 | 13 to 9 | band[4] to band[0] |
| 16 to 19 | 8 to 5 | p[3] to p[0] |
| 20 | 4 | div_hold |
| 21 | 3 | pfd_rst |
| 22 | 2 | bias_rst |
| 23 | 1 | lock |
| 24 | 0 | cal_fail |

The library is built from the repository root with

```
mkdir -p build/cosim
cd build/cosim && rm -f scarlo_cosim.so && ngspice vlnggen -- --x-initial-edge -j 2 --top-module scarlo_cosim ../../rtl/scarlo_cosim.v ../../rtl/*.sv && test -f scarlo_cosim.so
```

vlnggen names the library after the first .v file, so the wrapper must stay plain Verilog and come first. It returns 0 even when Verilator fails, which is why the command ends with a test for the library. A deck run from the repository root names it as

```
.model scarlo d_cosim(simulation="build/cosim/scarlo_cosim.so" delay=100p)
```

The path must contain a slash, or the dynamic loader searches its own directories instead. The delay parameter is the clock-to-output delay of every output and defaults to 1 ns, so it must be set. Clocks enter through adc_bridge models whose delays are set to 20 ps or less, since the 1 ns default would shift every edge.

Verilator is a two-state simulator and starts with every flop at zero. Without --x-initial-edge, a reset that is low from time zero has no falling edge, and the flops are reset only by clock edges while rst_n is low. Decks should therefore hold rst_n low over at least three edges of each clock in either case.

A $error or $fatal inside the co-simulated logic hangs ngspice. Verilator's error count takes a lock in a simulation context that the ngspice shim has already freed, and the process then waits for ever. This is why the MASH prints its range error instead.

benches/cosim_smoke.sp checks the build. It drives both clocks from pulse sources, writes a preset of 300, the channel word 28.8 and loop_enable from tests/cases/cosim_smoke.vec, and holds the code one unit above mid-scale and then one unit below. It prints the bias release time, the delay from div_hold to pfd_rst (4 ns), tune at the preset and after each half (300, 309 and 292) and the mean modulus (28.81 over 111 divider cycles). It runs in about 2 s.

## Tests

| Test | Command | Checks |
| --- | --- | --- |
| lint | `verilator --lint-only -Wall --top-module scarlo_core rtl/*.sv` | no warnings |
| synthesis | `yosys -p "read_slang rtl/*.sv; synth -top scarlo_core"` | reads and maps |
| reset | `iverilog -g2012 -o build/icarus/reset_test.vvp -s reset_test rtl/*.sv tb/reset_test.sv && vvp -n build/icarus/reset_test.vvp` | no output bit X or Z from reset onwards, start-up sequence and its wait for vreg_ok, PFD release 4 ns after the divider, lock set and cleared |
| loop filter | `iverilog -g2012 -o build/icarus/loop_filter_test.vvp -s loop_filter_test rtl/*.sv tb/loop_filter_test.sv && vvp -n build/icarus/loop_filter_test.vvp` | tune within 1 LSB of the equations in real arithmetic, sign, polarity, saturation, override |
| MASH | `iverilog -g2012 -o build/icarus/mash_test.vvp -s mash_test rtl/*.sv tb/mash_test.sv && vvp -n build/icarus/mash_test.vvp` | mean modulus within 1e-4 of N over 2^16 cycles, moduli 27 to 31, phase swing under two periods, word taken only on apply |

The reset test prints `reset_unknowns = N` and the other two print `failures = N`. Each exits with status 1 on any failure.
