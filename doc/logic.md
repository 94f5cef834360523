# SCARLO logic

The logic closes the loop between the TDC and the tuning DAC, sets the divider modulus for every divider cycle, finds the band and trims the loop gain at start-up, and runs the chirp ramp. It is synthesisable SystemVerilog in rtl/ with scarlo_core as its top. Everything runs on ref_clk except the MASH, the chirp ramp and one side of the frequency counter, which run on div_clk because each div_clk cycle is the cycle whose modulus they set.

| Module | Clock | Function |
| --- | --- | --- |
| scarlo_registers | ref_clk | register port, channel word with its range check, status |
| scarlo_sequencer | ref_clk | bias fast start, supply and clock waits, band search, acquisition, gain trim, tracking |
| scarlo_multiplier | ref_clk | shift-and-add multiplier for the calibration arithmetic |
| scarlo_frequency_counter | both | div_clk edges counted in a ref_clk window, read back by handshake |
| scarlo_loop_filter | ref_clk | gain normalisation, PI, IIR pole, tuning code |
| scarlo_lock_detect | ref_clk | lock and loss of lock |
| scarlo_chirp | ref_clk | chirp periods, settings held for div_clk, ramp feed-forward |
| scarlo_ramp | either | one chirp period of channel offset (div_clk for the MASH, ref_clk as the shadow) |
| scarlo_mash | div_clk | MASH 1-1 with dither, divider program bits |
| scarlo_reset_sync, scarlo_sync | both | reset release and two-flop synchronisers |
| scarlo_cosim | both | d_cosim wrapper with one input and one output vector |

## Normal operation

After reset, bias_rst stays high for 64 reference cycles (0.5 us) while the divider and the PFD are held. The sequencer then waits in HOLD until loop_enable is set. Writing the channel word, then CONTROL with apply and then CONTROL with loop_enable is all that software has to do. The sequencer waits for vreg_ok, releases the divider at the integer part of the channel and checks that div_clk runs, then searches the band, closes the loop and trims its gain, and finally tracks the channel with lock asserted. With the typical model parameters (tests/cases/model_typical.params) the logic bench sees lock 31.2 to 33.2 us after the reset over its cold-start cases, within the specification's 40 us (lock_29_4: 31.2 us). These figures come from the logic bench in Icarus around the real-number model, not from transistors.

| Step | State | What happens | Time in the logic bench |
| --- | --- | --- | --- |
| Bias fast start | BIAS_RESET | bias_rst high for 64 cycles, skipped with the fast-start bit | 0.5 us |
| Supply | WAIT_SUPPLY | wait for the synchronised vreg_ok, timeout 2048 cycles (16.4 us) | 1.24 us in the model |
| Clock | WAIT_CLOCK | divider released at {N_int, 0}, tune at 512, one handshake through div_clk, timeout 256 cycles | 0.3 us in the model |
| Band search | BAND_SEARCH | five binary decisions and one neighbour count, each 32 cycles of settling and a 256-cycle count | 14.1 us |
| Acquisition | ACQUIRE | integrator preset from the count, divider held and released, 4.5 us of settling, then a 256-cycle average of the integrator | 6.8 to 8.8 us |
| Gain trim | GAIN_TRIM | channel stepped by 1/32 with its nominal code change fed forward, settle again, second average, gain arithmetic | 7.6 us |
| Tracking | TRACK | back to the channel with the trimmed gain, lock after a 64-cycle window | 0.5 us to lock |

### Band search

The frequency counter counts div_clk edges while a 256-cycle ref_clk window is open. The window level passes a two-flop synchroniser into div_clk, so its start and end are delayed alike, and the count is read only after a request toggle has been answered by an acknowledge toggle from div_clk. The divider runs at the integer part N_int during the search, so one count is N_int / 2.048 us, about 14.2 MHz. Each decision compares

x = 256 N - count x N_int

with zero. x is in units of N with 24 fractional bits. A positive x means that the band is slower than the channel, and because band 31 is the fastest band, the bit under trial is then kept. After bits 4 to 0 the search also counts the neighbour of the last trial on the other side of the channel, and the band with the smaller |x| is kept. The search is aimed at the channel, or at the centre N + step x length / 2 when a chirp shape is programmed.

The kept band must have |x| of at most 72 (35 MHz, half the varactor span less margin), whatever band it is, or the sequencer goes to FAILED.

### Acquisition and gain trim

The first point is half a trim step from the channel, on the side away from the range centre (N = 29.36), and the second half a step on the other side, so the two points straddle the channel. The integrator preset is 512 + 625/128 x x1 codes, where x1 is x at the first point, which is the code change for the count's frequency error at the nominal 100 kHz per code. The divider is held, the MASH restarts at the first point's word, and the divider is released on a rising edge of ref_clk with the PFD half a cycle later, exactly as in the bypass sequence below.

The settle counter restarts on the fourth saturated TDC code in a row (0 or 7, either sign) and on every further one of that run, and while the filter is not running. Lone saturated codes, and pairs and triples, do not restart it, because a settled loop gives them now and then (one in 20 cycles for stretches at N = 28.8), and restarting on each of them cost several microseconds and could run the wait into its time-out. When the counter reaches 563 cycles (4.5 us) the integrator is summed over 256 cycles. The second point is 1/32 away (3.9 MHz, about 39 codes). Its word goes to the MASH, and two cycles later the nominal code change of 39.0625 codes is added to both the integrator and the IIR state at once, so the TDC sees only the error of the estimate. If the first average and a move of up to 78 codes (an oscillator at half its nominal gain) would cross the tuning DAC's mid-scale step between codes 511 and 512, the step goes the other way. The same settle and average follow.

The averages give the oscillator gain ratio and the loop's normalisation:

| Quantity | Arithmetic |
| --- | --- |
| integrator move d | (sum2 - sum1) / 256, in 1/65536 code, oriented so that a working loop gives d > 0 |
| oscillator gain ratio, K_nominal / K_measured x 1024 | d x 26844 / 2^26 (d / 39.0625 codes) |
| N / 29.4 x 2^15 | channel x 35666 / 2^29 |
| trimmed gain g | ratio x (N / 29.4) / 2^15 |
| feed-forward for a channel move of D (2^-24 of N) | D x 1250 x ratio / 2^18, in 1/65536 code |

The multiplications, and the one for the preset from the count, run on one shift-and-add multiplier, 24 cycles each. If d is not positive or the ratio lies outside 465 to 2275 (a measured oscillator gain outside 0.45 to 2.2 of nominal, half to twice with 10% allowed for the trim's own error), the sequencer goes to FAILED. Otherwise the MASH returns to the channel, the filter takes g, and two cycles later the feed-forward for the move from the second point to the channel is added to the integrator and the IIR state.

### Tracking, loss of lock and failure

Lock is set at the end of a 64-cycle window whose sum of s lies inside -63 to +63 (mean under 50 ps), and cleared on the 16th saturated TDC cycle in a row, of either sign. Both act only in tracking. Loss of lock sends the sequencer back to WAIT_CLOCK and so to a new search, and so does an applied channel. The band comes from the search alone and is not searched again when the temperature changes. If drift after calibration takes the tuning code to its end, lock is lost and the search runs again. In FAILED the divider and the PFD are held, the filter is frozen, lock stays low and cal_fail high. FAILED is entered when:

- vreg_ok, the div_clk handshake or a count's handshake times out,
- the kept band's |x| exceeds 72,
- the gain trim's ratio is not positive or lies outside 465 to 2275,
- the settle counter has not reached 563 cycles within 2048 cycles twice (two failed acquisitions).

The sequencer leaves FAILED when loop_enable is cleared, a channel is applied or the calibration bypass is switched on (see Calibration bypass). Clearing loop_enable holds the divider and the PFD from any state and freezes the filter where it is.

| State code | Name |
| --- | --- |
| 0 | BIAS_RESET |
| 1 | HOLD |
| 2 | BAND_SEARCH |
| 3 | ACQUIRE |
| 4 | GAIN_TRIM |
| 5 | TRACK |
| 6 | FAILED |
| 7 | WAIT_SUPPLY |
| 8 | WAIT_CLOCK |

### Calibration bypass

The bypass always closes the loop on the channel register's word. When it closes the loop from HOLD (loop_enable and the bypass set, vreg_ok high and the filter's products ready), the sequencer loads the channel into the holding register and toggles apply on the same edge that releases the divider. A channel applied while the loop was off, or before the bypass was set, is therefore the one the MASH runs on. When the bypass is switched on in any other state (a search, an acquisition, a trim, tracking or FAILED), the sequencer goes back to HOLD and holds the divider for four cycles, and the loop then closes in the same way. This is the fallback after a failed calibration: write BAND and PRESET, then CONTROL = 0x0011, and the loop runs on the channel, not on the word that the search or the trim left. cal_fail stays set from the failed calibration until the next search starts, while lock works as in tracking and loss of lock restarts nothing. Before 58cd1fa only an apply made while the bypass was on loaded the word (doc/failures/logic-bypass-stale-word.md). A core that closes from its reset presets loads the word it already holds, so its moduli after the release do not change. The model's step case (`python3 model/run_model.py --params tests/cases/model_typical.params --case step`) prints the same figures on 4c347fb and on 3cab518.

For example, 28.8 applied with the loop and the bypass off, then BAND = 12, PRESET = 537 x 64 and CONTROL = 0x0011, locks at 3.600 GHz with a mean modulus of 28.80005, and the chirp from 28.8 to 29.92 (step 32000, length 587) then keeps every modulus within 27 to 31 (bypass_after_apply).

### Chirp

A chirp is programmed with CHIRP_STEP (a signed fraction step per divider cycle, in 2^-24 of N), CHIRP_LENGTH (divider cycles of the ramp) and CHIRP_MODE. The specification's chirp of 40 MHz in 50 us is a step of 859 for 6250 cycles. While tracking with the run bit set, scarlo_chirp starts one period after another. It copies the settings into registers that stay still for the period and toggles a start flag, which div_clk synchronises before its scarlo_ramp starts. The ramp adds step to the channel offset for length cycles and then returns. A triangle runs down at the same slope, and a sawtooth returns at the CHIRP_MODE return slope (4 MHz/us at reset) and lands on zero exactly. The MASH adds the offset to the applied word every cycle, and a carry out of the fraction moves the integer part, so a chirp across N = 29 keeps the MASH state.

A shadow scarlo_ramp on ref_clk, started two cycles after the toggle, follows the same sequence. For each cycle it adds the step's code change, step x 1250 x ratio / 2^18, to the integrator (the ramp feed-forward), and the return's code change while the sawtooth returns. The last, partial return step gets none. With calibration bypass the GAIN register stands in for the ratio, which puts the N / 29.4 factor (within 2%) into the estimate. After each period the control waits 8 cycles and starts the next while run is set. An applied channel, a hold or a restart of the MASH stops the div_clk ramp, and leaving tracking stops the shadow.

The ramp moves the word from the channel to channel + step x length and back, so the register block checks that far end. A CHIRP_STEP, CHIRP_LENGTH or CHIRP_MODE write that leaves a shape programmed (sawtooth or triangle) with its far end outside 28.8 to 29.92 is dropped, and so is an apply whose channel would put the programmed chirp's far end there. Either sets refused, the registers keep their values and the loop goes on as it was. Both signs of step and both ends of the range are checked. For example the specification's chirp (step 859, length 6250, 0.32 of N) is refused from N = 29.9 because it would end at 30.22, where N_int = 30 and the MASH's +2 would ask for modulus 32. To change step and length together, switch the shape off first. A CHIRP_MODE write of a sawtooth with return step 0 is refused in the same way, because that ramp would never come back.

In the logic bench three such chirps from N = 29.2, calibrated at their centre, kept lock and band with at most one saturated TDC cycle in a row (chirps case), and so did two triangles from 29.3 and two downward sawtooth chirps from 29.6.

#### Ramp feed-forward

Without the ramp feed-forward the loop still follows a chirp, but its TDC sits 50 to 60 ps off centre while the ramp runs, so the MASH swing reaches full scale now and then. We checked whether it was worth keeping with the real-number model's chirp case (the worst band placement, 40 MHz in 50 us, two sawtooth periods), run as

```
python3 model/run_model.py --params tests/cases/model_typical.params --case chirp --seed S --out DIR [--rtl COPY]
```

on 4c347fb, where COPY is its rtl/ with the ramp feed-forward set to zero while the ramp runs out and back (the sawtooth return keeps its own). chirp_khz is the figure the runner prints. The TDC's mean and its saturated codes (0 or 7) were counted from DIR/records.txt over the 19000 reference cycles from the run bit on. These are model figures, not transistor ones.

| Seed | chirp_khz with it | chirp_khz zeroed | Saturated codes with it | Saturated codes zeroed |
| --- | --- | --- | --- | --- |
| 1 | 41.6 kHz | 40.5 kHz | 1 | 148 |
| 2 | 41.3 kHz | 41.7 kHz | 2 | 155 |
| 3 | 41.8 kHz | 41.2 kHz | 1 | 148 |
| 4 | 41.0 kHz | 41.2 kHz | 1 | 147 |

The chirp error (limit 150 kHz) does not tell them apart, and both keep lock and band with at most one saturated cycle in a row. The mean TDC code over the chirp is 3.500 with the feed-forward and 4.017 without it, which is an offset of 52 ps. We keep the feed-forward for that TDC headroom, because every saturated code clips the phase error that the filter sees. With the return's feed-forward zeroed as well (seed 1), the run gives no figure, because the model reports the divider 351 to 474 ps from the reference while tracking in lock.

The logic bench checks it in the chirps, chirp_triangle and chirp_down cases. The mean TDC value s must lie within 0.25 units (12.5 ps) of zero on the ramp out and on a triangle's way back, and at most 1 in 1000 ramp cycles may give a saturated code. With the feed-forward the three cases read 0.006 units or less and 3 or 4 saturated codes in 12500 to 25000 ramp cycles. Zeroed (tests/faults/logic-chirp-no-ramp-feed.patch) they read 1.15 to 1.19 units and 138 to 225 codes, and with its sign inverted 2.31 to 2.38 units and 711 to 1374 codes, so all three cases fail either way.

## Starting in lock without register writes

scarlo_core and scarlo_cosim take the reset values of the registers as parameters, so that a co-simulation built with `-G` overrides (vlnggen passes Verilator options) starts in lock at a preset with no register write.

| Parameter | Default | Register |
| --- | --- | --- |
| BAND_RESET | 16 | BAND |
| PRESET_RESET | 512 x 64 | PRESET, also the integrator and IIR state and tune at reset |
| GAIN_RESET | 1024 | GAIN |
| BANDWIDTH_RESET | 0 | BANDWIDTH |
| CONTROL_RESET | 0 | CONTROL bits 4 to 0 |
| N_INT_RESET | 29 | N_WORD, applied channel |
| N_FRAC_RESET | 0x666666 | N_WORD and FRAC_LOW, applied channel |

With CONTROL_RESET = 0x19 (loop_enable, fast-start skip and calibration bypass) the sequencer leaves reset in HOLD with bias_rst low, and the filter's gain products are built from GAIN_RESET and BANDWIDTH_RESET at reset, so ready is already high. The reset synchroniser and the vreg_ok synchroniser take their first flop on a rising edge of ref_clk and their second on the falling edge after it. The logic therefore leaves reset half a cycle before the second rising edge and closes the loop on that edge. Counting the rising edges of ref_clk from the first one after rst_n rises as edge 1:

| ref_clk edge | Event |
| --- | --- |
| 1 (rising) | first flops of the reset and vreg_ok synchronisers set |
| 1.5 (falling) | the logic's reset is released, vreg_ok_sync is high if vreg_ok was at edge 1 |
| 2 (rising) | div_hold falls, state becomes TRACK |
| 2.5 (falling) | pfd_rst falls |
| 3 (rising) | first reference edge measured by the PFD |
| 3.5 (falling) | comparators strobe and hold code for the cycle |
| 4 (rising) | code counted and sampled, filter steps selected |
| 5 (rising) | integrator, IIR state and tune updated for the first time |

In the loop bench's timing run (reference rising at 4 ns and every 8 ns after, rst_n released at 2 ns, 100 ps output delay) div_hold falls at 12.1 ns and pfd_rst at 16.1 ns. An earlier release, on edge 1, would need rst_n to pass a single flop, and we keep two because rst_n may be released anywhere in the cycle. The reset test checks the divider release on edge 2, the PFD release on the falling edge after it and the first move of tune on edge 5, and the logic bench's closed_after_reset case runs such a core around the model (band 19, code 473, N = 29.5723) to lock. vreg_ok must be high at edge 1 for this timing, otherwise the divider is released on the second rising edge after vreg_ok rises.

In steady operation a PFD event at rising edge n moves tune at edge n + 2. With the DAC pole this is the three-cycle loop delay that the gains were designed for.

## Register map

Registers are written on a rising edge of ref_clk while reg_we is high. reg_rdata is registered, so it shows the register selected by reg_addr one cycle later. Address 11 is reserved, reads 0 and ignores writes.

| Address | Name | Bits | Reset | Meaning |
| --- | --- | --- | --- | --- |
| 0 | CONTROL | [0] loop_enable, [1] polarity, [2] tune override enable, [3] fast-start skip, [4] calibration bypass, [8] apply | CONTROL_RESET | apply is write-only and reads 0; a write with apply set changes no other bit |
| 1 | N_WORD | [4:0] N_int, [15:8] fraction[23:16] | N_INT_RESET, N_FRAC_RESET | takes effect on apply |
| 2 | FRAC_LOW | [15:0] fraction[15:0] | N_FRAC_RESET | N = N_int + fraction / 2^24 |
| 3 | BAND | [4:0] band | BAND_RESET | used with calibration bypass |
| 4 | TUNE_FORCE | [9:0] tuning code | 512 | forced on tune while enabled |
| 5 | PRESET | [15:6] code, [5:0] signed fraction in 1/64 LSB | PRESET_RESET | with calibration bypass, loads integrator and IIR state when written and when the bypass is switched on |
| 6 | GAIN | [15:0] g, 1.0 = 1024 | GAIN_RESET | gain normalisation with calibration bypass |
| 7 | BANDWIDTH | [1:0] setting | BANDWIDTH_RESET | scales Kp and Ki together |
| 8 | CHIRP_STEP | [15:0] signed step per divider cycle, 2^-24 of N | 0 | |
| 9 | CHIRP_LENGTH | [15:0] divider cycles of the ramp | 0 | |
| 10 | CHIRP_MODE | [1:0] shape (0 off, 1 sawtooth, 2 triangle), [2] run, [15:4] return step in 16 x 2^-24 of N per cycle | 268 << 4 | 268 is 4.0 MHz/us, a sawtooth with return step 0 is refused |
| 12 | STATUS | [3:0] state, [8:4] band, [9] lock, [10] cal_fail, [11] vreg_ok, [12] refused | | read only; refused is set by a refused apply or chirp write, reading STATUS clears it |
| 13 | TUNE | [9:0] tune | | read only |
| 14 | SEARCH_COUNT | [9:0] latest band-search count | 0 | read only |
| 15 | TRIMMED_GAIN | [15:0] g from the gain trim, 1.0 = 1024 | 1024 | read only |

The channel word is written to N_WORD and FRAC_LOW in either order and applied by writing CONTROL with bit 8 set. Such a write is an apply and nothing else: the other CONTROL bits keep their values whatever the write carries, so a new channel can be applied with 0x0100 while the loop stays closed. To change loop_enable or another CONTROL bit, write CONTROL with bit 8 clear, before or after the apply. The apply is refused when N_int is not 28 or 29, when the word lies outside 28.8 to 29.92 (each rounded to the nearest word, 0x1CCCCCCD to 0x1DEB851F), or when a programmed chirp would leave that range from the new channel (see Chirp). A refused apply keeps the applied channel and sets refused, which stays set until STATUS is read or a word is accepted. For example N = 30.8 is refused, and so are 29.92 + 2^-8 and 29.95.

Without calibration bypass an applied channel restarts the band search from WAIT_CLOCK (unless the loop is not enabled, when it waits for loop_enable), and band, integrator and gain come from the sequencer. With calibration bypass the band is BAND, the integrator comes from PRESET, the gain is GAIN, there is no search and no trim, and an applied word goes to the MASH at once through a holding register and a toggle, which div_clk synchronises before the MASH loads the word. Keep at least four reference cycles between applies. While the divider is held the MASH is held in restart: its accumulators are cleared (the first to one half, which centres the divider's phase error from the first cycles), p gives the held word's integer part, and the first div_clk edge after the release loads the held word directly. The MASH takes the reference-side reset, because div_clk is stopped whenever that reset is released.

The preset is a tuning code plus a signed fraction, for example 0x4B00 is code 300 with no fraction. The fraction range of -32/64 to +31/64 keeps the rounded tune at exactly the written code.

The polarity bit says which way the varactor tunes. With polarity 0 (the reset value) a higher code gives a higher frequency, and a positive TDC value (divider late, oscillator slow) raises the code. Set it to 1 if the varactor lowers the frequency with a higher code. The search, the preset from the count and every feed-forward take the same bit.

When the tune override is enabled, tune takes the override code on the next edge and the filter state is frozen, so that it does not wind up while the loop is open.

## Loop filter

The comparator code is turned into s = 2c - 7, where c is the number of ones among the seven comparators, so bubbles in the thermometer code do no harm. s is in 50 ps units and positive when the divider lags. Per reference cycle the filter computes

| Step | Equation |
| --- | --- |
| normalisation | e = s g / 1024 |
| integrator | I[n] = I[n-1] + Ki e + ramp + jump, clamped to the tuning range |
| IIR | y[n] = y[n-1] + (3/16)(I[n-1] + Ki e + Kp e - y[n-1]) + jump |
| output | tune = y rounded to an integer, saturated to 0 and 1023 |

The IIR takes the integrator sum before the clamp, and the proportional sum itself is not clamped. The two differ from the clamped values only while the integrator sits at a rail, where tune is saturated anyway. The chirp's ramp feed-forward enters the integrator and so reaches the IIR one cycle later. The sequencer's one-off code changes (the trim step and the return to the channel) enter both as jump, because through the IIR alone the oscillator would lag the divider by about five cycles and the TDC would saturate.

| BANDWIDTH | Scale | Kp (LSB per 50 ps unit) | Ki (LSB per unit per cycle) |
| --- | --- | --- | --- |
| 0 | 1.0 | 7.05 | 0.0532 |
| 1 | 0.5 | 3.525 | 0.0266 |
| 2 | 0.75 | 5.29 | 0.0399 |
| 3 | 1.5 | 10.58 | 0.0797 |

The integral zero stays at 0.15 MHz in every setting. With 100 kHz per tuning LSB, setting 0 gives 14.1 kHz of output per ps of phase error. The plan's 6.95 LSB per unit left 1.5% between the least bandwidth and 0.8 MHz once the measured DAC pole (14 to 20 MHz with the bank's load) was counted, against 4% below 1.2 MHz. At 7.05 the linear loop of the model bench (model/loop_response.py) gives 0.82 to 1.16 MHz over loop gains of x0.85 to x1.15 and DAC poles of 14.4 to 19.6 MHz, so the least and greatest bandwidths sit about 3% inside the window at either end.

The integrator and the IIR state are tuning LSBs with 16 fractional bits, which is 26 bits for the integrator and 30 signed bits for the IIR. Both carry an extra half LSB, so that the integer part of the IIR state is already the rounded tuning code. The products of Kp and Ki with g are formed from the high byte of g in one cycle and the low byte in the next, and the steps for |s| = 1, 3, 5 and 7 are tabulated in a third. A change of g or bandwidth clears ready in the same cycle, and ready is high again four cycles after the write. The old products stay in use until then. At reset the products of GAIN_RESET and BANDWIDTH_RESET are loaded directly, so ready is high from the reset on. g can be up to 64 (0xFFFF) without overflow. With calibration bypass the loop closes only with ready high.

The code input is counted and used to select the filter steps before the sampling flop. The comparators switch shortly after the falling edge of ref_clk and hold for the cycle, so this logic has about half a reference cycle, and the synthesis constraints must give code an input delay of half a cycle plus the comparator delay. The cycle from the sampling flop to tune contains one multi-operand sum and the saturation.

## MASH 1-1

Two 24-bit accumulators work modulo 2^24. The first adds the fraction of the word in use (the applied word plus the chirp offset) and one LSB of dither from a 23-bit LFSR (x^23 + x^18 + 1). The second accumulates the first accumulator's registered value, and the first stage's carry and the word's integer part are delayed one cycle to match, so y = c1 + c2[n] - c2[n-1] is the usual MASH 1-1 sequence one cycle later and the two 24-bit adders work side by side. Without the delay of the integer part, every change of N_int (a trim point or a chirp across N = 29) would add or drop one oscillator period. y lies in -1 to +2, the modulus is N_int + y and p = modulus - 16 is registered on the rising edge of div_clk. The divider passes p to its cells through div_program_latch only while its last cell's output is low, about 8 to 16 oscillator cycles after the div_clk edge (fast corner, top band), so p must settle within about 15 oscillator cycles, 3.6 ns at modulus 27 and 4.1 GHz, after the rising edge of div_clk at the divider's pins; a change even 0.1 ns after the edge is safe (divider bench). An integer channel with no chirp offset clears both accumulators and stops the dither, so it divides by N_int every cycle.

The dither of 0 or +1 LSB puts the mean fraction half an LSB (2^-25, about 3.7 Hz at the output) above the channel, and we keep it that way. A restart puts the first accumulator at one half, on the grid of every k/256 pattern, and the half-LSB drift is what walks it off that grid within a few hundred cycles. A zero-mean dither of -1 or +1 LSB was tried: from a restart it left a periodic share of 0.045 to 0.73 at 1/256, 3/256, 129/256, 255/256 and 5/8 and loop-filtered lines of -48 to -55 dBc, against about 0.005 and -57 to -61 dBc with the biased dither (doc/failures/logic-mash-zero-mean-dither.md). tb/mash_test.sv pins the offset at 0.5 LSB.

The modulus must stay within 27 to 31. Icarus and other simulators check this with an immediate assertion that calls $error. Under Verilator the check prints a line beginning with `%Error: scarlo_mash` instead, for the reason given under co-simulation, and benches must search their output for it.

## Clock domains

Only these signals cross between ref_clk and div_clk:

| Signal | Direction | Crossing |
| --- | --- | --- |
| apply toggle, held word | to div_clk | toggle through two flops, word read after it and held still |
| chirp start toggle, held chirp settings | to div_clk | toggle through two flops, settings held for the period |
| count window level, count request toggle | to div_clk | two flops each |
| count acknowledge toggle | to ref_clk | two flops, count read after it while it stands still |
| div_hold | to div_clk | asynchronous restart, div_clk is stopped around it |

## Co-simulation

scarlo_cosim wraps scarlo_core with one 32-bit input vector and one 24-bit output vector, because vlnggen orders separate ports by its own rules. The shim that ngspice compiles into the library sets and tests port bits with an int shift, so neither vector may be wider than 32 bits. reg_rdata is left out for that reason, and the status is seen on the lock, band and tune outputs instead. Its parameters are those of scarlo_core, as plain Verilog parameters.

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

and with reset presets by adding, for example, `-GCONTROL_RESET=25 -GBAND_RESET=19 -GPRESET_RESET=30272` after `--x-initial-edge`. vlnggen names the library after the first .v file, so the wrapper must stay plain Verilog and come first. It returns 0 even when Verilator fails, which is why the command ends with a test for the library. A deck run from the repository root names it as

```
.model scarlo d_cosim(simulation="build/cosim/scarlo_cosim.so" delay=100p)
```

The path must contain a slash, or the dynamic loader searches its own directories instead. The delay parameter is the clock-to-output delay of every output and defaults to 1 ns, so it must be set. Clocks enter through adc_bridge models whose delays are set to 20 ps or less, since the 1 ns default would shift every edge.

Verilator is a two-state simulator and starts with every flop at zero. Without --x-initial-edge, a reset that is low from time zero has no falling edge, and the flops are reset only by clock edges while rst_n is low. Decks should therefore hold rst_n low over at least three edges of each clock in either case.

A $error or $fatal inside the co-simulated logic hangs ngspice. Verilator's error count takes a lock in a simulation context that the ngspice shim has already freed, and the process then waits for ever. This is why the MASH prints its range error instead.

benches/cosim_smoke.sp checks the build. It drives both clocks from pulse sources, writes a preset of 300, the channel word 28.8, the calibration bypass, the apply and then loop_enable with the bypass from tests/cases/cosim_smoke.vec, and holds the code one unit above mid-scale and then one unit below. An ngspice run of the deck on the Verilator build reads tune 300 at the preset, 309 and 292 after the two codes, 4 ns from div_hold to pfd_rst and a mean modulus of 28.8002.

## Tests

| Test | Command | Checks |
| --- | --- | --- |
| lint | `verilator --lint-only -Wall --top-module scarlo_core rtl/*.sv` | no warnings |
| synthesis | `yosys -p "read_slang rtl/*.sv; synth -top scarlo_core"` | reads and maps |
| reset | `make -s logic-reset` | no output bit X or Z from reset onwards on two cores, one of them with reset presets; start-up sequence and its wait for vreg_ok; PFD release 4 ns after the divider; divider release of the preset core on edge 2 and its first tune move on edge 5; lock set and cleared; N = 30.8 and 29.92 + 2^-8 refused, refused cleared by a STATUS read and by an accepted word; chirp writes and applies refused or taken at both ends of the range for both signs of step, with CHIRP_STEP, CHIRP_MODE and the channel kept when refused; an apply-only write (0x0100) that leaves CONTROL at 0x0011 and the divider running |
| loop filter | tb/loop_filter_test.sv | tune within 1 LSB of the equations in real arithmetic, sign, polarity, saturation, override, ready falling with a new g or bandwidth and back within four cycles, a filter closed straight after reset on its reset values |
| MASH | tb/mash_test.sv | every program value against a reference MASH model, mean modulus within 1e-4 of N over 2^16 cycles, mean first-stage input 0.5 LSB above the fraction within 0.1 LSB over the same cycles, none at integer channels (computed exactly from the moduli and the accumulator state at both ends, at every fraction measured, 1/256 and 5/8 among them), moduli 27 to 31, phase swing under two periods and under 0.5 periods rms, no tone at fractions 1/256, 3/256, 129/256 and 255/256 (share of the modulus variance that repeats every 512 cycles under 0.05, against 1.0 for the reference without dither), a ramp across N = 29 that leaves the phase within 0.3 periods, word taken only on apply, integer channels |
| lock detector | tb/lock_detect_test.sv | lock on exactly the 64th cycle of a window summing to 0 or +-62 and never for +-64 or -66, loss on exactly the 16th saturated cycle of either sign or of mixed signs, nothing while disarmed |
| chirp ramp | tb/ramp_test.sv | sawtooth peak, return slope and period, landing on zero; triangle down at the same slope for a falling step; no period without a shape; stop clears the offset |
| logic bench | `make -s logic-bench` | the cases below, around the real-number model |
| planted bugs | `make logic-faults` (tests/test_logic_faults.py) | every tests/faults/logic-*.patch makes the Icarus tests or a logic bench case fail, and the clean copy passes both |

`make logic` runs the lint, the synthesis check, `logic-check` (the reset test and the logic bench) and then the four unit tests. Every recipe keeps the test's exit status through its output filter, so a failing test fails the target. The unit tests print `failures = N`, and each exits with status 1 on any failure. `make logic-bench` prints `failures = N` and `cases = N` and then exits with status 1 if any case failed, so `make logic-check` and `make logic` fail too (and `make logic` then stops before the unit tests). `make logic-reset` likewise fails on any unknown output.

### Logic bench

tb/logic_bench.sv wires scarlo_core to scarlo_analog_model (model/) at the typical parameters and runs one case per vvp run, so that every case starts from a cold model. `make -s logic-figures`, which the sign-off bench `logic` runs, prints reset_unknowns from the reset test and then, for the logic bench, each case with pass or fail, `failures = N` and `cases = N`. A case passes only if it says so, vvp ends normally and the model printed no error. That target leaves the judging of these figures to signoff: it fails only when a test cannot run to its end (the model, its parameter file or a bench missing or not compiling, the reset test without its reset_unknowns line or failing on a problem other than unknown outputs, which that figure cannot show, or a case that ended without its verdict line), so that a failed case reaches signoff as a figure. `make -s logic-check` runs the same two and fails on any unknown output or failed case.

| Case | Checks |
| --- | --- |
| lock_28_8, lock_29_4, lock_29_92 | cold start: lock within 40 us of reset, cal_fail low, no loss of lock outside tracking, frequency within 50 kHz of N x 125 MHz, tune inside 100 to 924, trimmed gain within 5% of the model's slope about the tracking code, no saturated run over 2 cycles in tracking, and the trim checks below |
| search_phase_a, search_phase_b | the same at N = 29.023 at two count phases: the second has every band 7.1 MHz (half a count) faster, which moves each count against its window (the oscillator's start phase, seeds 2 and 3, moves it by only 3%) |
| failed_search | every band 300 MHz fast: cal_fail set, lock never asserted, loop held open, state FAILED |
| div_clk_stopped | cal_fail from the div_clk timeout, lock never asserted |
| vreg_ok_late | vreg_ok 8 us after the fast start: divider held meanwhile, no failure, lock afterwards |
| trim_gain_half, trim_gain_double | cold start with the oscillator gain x0.5 and x2 (x1 is lock_29_4) |
| loss_of_lock_positive, loss_of_lock_negative | reference stepped by +-2 ns in lock: lock falls after exactly 16 saturated codes of the step's sign, search restarts |
| channel_write | a new channel applied in lock by an apply-only write restarts the search within 3 cycles, keeps loop_enable (CONTROL read back) and the divider running, and locks at the new frequency |
| chirps | three 40 MHz, 50 us sawtooth chirps keep lock and band, at most 2 saturated cycles in a row, TDC centred on the ramp (see Ramp feed-forward) |
| refused_30_8 | N = 30.8 applied in lock is refused and flagged, the channel and lock stay |
| integer_from_fraction | N = 29 applied from 28.9 locks with modulus 29 on 2000 divider cycles in a row |
| closed_after_reset | a core with CONTROL_RESET = 0x19 and presets: divider released on edge 2 with the products ready, lock within 10 us, band kept |
| refused_29_95 | 29.95 and 28.75 (N_int allowed, fraction out of range) applied in lock are refused, the channel and lock stay |
| chirp_refused_29_9 | in lock at 29.9, step 859 and length 6250 taken with the shape off, the CHIRP_MODE write that starts the sawtooth refused and flagged, no chirp start, no lock lost and moduli within 27 to 31 for 8000 cycles |
| chirp_apply_refused | with a chirp from 29.5 programmed, 29.9 refused, then with the step made -859, 28.95 refused; a sawtooth with return step 0 refused with the shape on and with it off before, CHIRP_MODE kept, a triangle with return step 0 accepted; lock and moduli kept, no chirp started |
| chirp_triangle, chirp_down | two triangles from 29.3 and two downward sawtooth chirps from 29.6 (step -859), each reaching its full 0.32 of N: lock and band held, at most 2 saturated cycles in a row, moduli within 27 to 31, TDC centred on the ramp |
| channel_write_in_chirp | 29.5 applied halfway up a running chirp from 29.2: search restarted, ramp stopped before the search, lock at the new channel calibrated at its chirp centre, chirps again from there |
| lone_saturated_codes | 1, 2 and 3 saturated codes in a row forced on code during the acquisition and trim waits never restart them, a run of four does, lock within 40 us |
| saturated_in_calibration | 20 saturated codes in a row during the acquisition's wait: loss of lock never fires in calibration, lock within 40 us |
| failed_search_hole | bands 0 to 17 moved 100 MHz down and 18 to 31 up, so 29.4 lies in a hole: the search ends inside the range (band 17, about 7.5 counts off), cal_fail set, lock never asserted, loop held open |
| bypass_after_apply | 28.8 applied with the loop and the bypass off, then BAND 12, PRESET 537 and CONTROL = 0x0011: lock within 20 us, mean modulus over 8192 divider cycles within 1e-3 of the channel word, held word equal to the channel register, frequency within 50 kHz; then two sawtooth periods from 28.8 to 29.92 (step 32000, length 587) reaching their span, every modulus within 27 to 31 over the whole case |
| bypass_after_failed_search | the search at 28.9 fails with every band 300 MHz fast (word 28.0 left held), the offset is removed and the bypass switched on with the loop still enabled (BAND 13, PRESET 519): the same channel checks, then two sawtooth periods down to 28.8 (step -2858, length 587), every modulus within 27 to 31 |

Every case that locks from a cold start also checks the gain trim against the model and against the RTL's own arithmetic. The trim's ratio K_nominal / K_measured x 1024 must lie within 1% of the ratio that the model's curve (with the tuning DAC's transfer error) gives between the two trim points, and TRIMMED_GAIN within 1% of that ratio times N / 29.4. TRIMMED_GAIN must also equal the ratio word times channel x 35666 / 2^29, shifted down by 15, exactly as the sequencer forms it, and lie within 1.5 LSB below the ratio times N / 29.4 in real numbers. Without the N / 29.4 factor (tests/faults/logic-trim-without-n-factor.patch) every such case away from N = 29.4 fails, lock_28_8 and lock_29_92 among them, because the factor moves the gain by 2.1% at the ends of the range. The trim errors in the last run were -0.38% to +0.29%.

In the last run of `make -s logic-bench` (3cab518) every one of the 28 cases passed, in 47 CPU seconds. On 4c347fb the two bypass cases fail. bypass_after_apply reads a mean modulus of 29.39990 for 28.8 and 55 moduli of 32 during the chirp, and bypass_after_failed_search stays in FAILED with the divider held.

### Planted bugs

Each patch in tests/faults is applied to a scratch copy of rtl/ and tb/. `make logic-faults` runs the unit tests and the reset test on it, then the logic bench's cases in name order, and stops at the first failure. The last run gave:

| Patch | Bug | First caught by |
| --- | --- | --- |
| logic-apply-writes-control | an apply also writes the other CONTROL bits | reset test |
| logic-chirp-span-upper-only | only the upper end of a chirp is checked | reset test |
| logic-lock-window-minus-2 | lock window widened to -2 units | lock detector test |
| logic-loss-after-8 | loss of lock after 8 saturated codes | lock detector test |
| logic-loss-positive-only | loss of lock on positive saturation only | lock detector test |
| logic-mash-carry-undelayed | first-stage carry not delayed | MASH test |
| logic-mash-integer-undelayed | integer part not delayed | MASH test |
| logic-mash-no-dither | no LFSR dither | MASH test |
| logic-settle-restart-on-lone-code | waits restart on every saturated code | logic bench, lone_saturated_codes |
| logic-trim-without-n-factor | trimmed gain without N / 29.4 | logic bench, channel_write_in_chirp (first case away from N = 29.4) |
| logic-chirp-no-ramp-feed | ramp feed-forward zeroed out and back | logic bench, chirp_down |

The sign-off fault fault_logic.patch (loss of lock armed whenever the filter runs) is not run by this target. With it applied, 21 of the 28 bench cases fail (3cab518 and again on the present RTL), `make -s logic-check` exits with status 2 after printing the counts, and `make -s logic-figures` prints `failures = 21` and exits 0, so that signoff reads the figure. When logic-check was the sign-off command, its non-zero exit left signoff without a figure and the fault check failed (CI on d1232e6). saturated_in_calibration fails on its own check, loss of lock in calibration, and the others because lock rises during calibration and the trim is read before it has finished.

## Open items

- The zero-mean dither breaks up the pattern of a fraction of k/256 much more slowly than the biased one after a restart, so the biased dither stays (see the MASH section). tb/mash_test.sv does not restart between fractions, so a restart case with a bound on the periodic share is still to be added.
- The logic has not been through the OpenROAD flow yet. The widest single-cycle paths of the sequencer are the count comparison (a 40-bit subtraction after a 10 x 5-bit product) and the trim's 36-bit difference. Both change only at the end of a count or an average, so they can be registered in stages if the flow shows negative slack. Yosys maps the whole logic to about 16900 generic cells. About 1800 of them are the chirp span check's 16 x 17 multiplier in the register block, which changes only on register writes and so can be a multicycle path, or can be folded into a shift-and-add multiplier if the register port holds off for 17 cycles after a chirp or channel write.
- The last partial step of a sawtooth return gets no feed-forward, which leaves up to one return step's code change (about 0.3 codes) for the loop to remove.
