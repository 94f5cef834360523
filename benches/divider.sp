* Divider chain on the oscillator: hold releases with cell 4 high and low, moduli 27 and 28 in turn
.include $ROOT/circuits/coil.spice
.include $ROOT/circuits/vco_core.spice
.include $ROOT/circuits/vco_bank.spice
.include $ROOT/circuits/tune_dac.spice
.include $ROOT/circuits/bias.spice
.include $ROOT/circuits/output_buffer.spice
.include $ROOT/circuits/div23_cml.spice
.include $ROOT/circuits/cmos_to_cml.spice
.include $ROOT/circuits/cml_to_cmos.spice
.include $ROOT/circuits/div23_cmos.spice
.include $ROOT/circuits/vco.spice
.include $ROOT/circuits/divider.spice

* schedule
* Hold 1 is armed at arm1 and asserted when cell 3's output (f4, cell 4's clock) and cell 4's own
* output (f5) are next both high; hold 2 is armed at arm2 and asserted when both are next low. Each
* is released at a fixed time. The word changes inside each hold, one reference cycle (8 ns) before
* the release, as the sequencer keeps at least that much between a held word change and the release;
* with 1.5 ns the held cells had not settled (first period 19.15 for 27 at tt). The 27/28 alternation
* starts inside hold 2. 27 and 28 differ in p2, p1 and p0, and the logic changes them 100 ps after each
* div_clk edge, about the co-simulated logic's delay in the loop bench: at the fast corner that put
* the bits inside cell 1's reading window until the program latch went in.
.param vdd=1.2
.param vreg_level=1.5
.param logic_delay=0.1n
.param start=3n
.param arm1=11n
.param word1={arm1 + 10n}
.param release1={arm1 + 18n}
.param arm2={release1 + 8n}
.param word2={arm2 + 10n}
.param release2={arm2 + 18n}
.param tstop={release2 + 62n}

* supplies through their source impedance
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5
vregulator vreg_source 0 {vreg_level}
rregulator vreg_source vreg 1

* bias cell, and the other blocks' bias inputs as mirror diodes
rbias_rst bias_rst 0 1k
xbias vdd 0 bias_rst vref ibias_reg ibias_vco ibias_cml1 ibias_cml2 ibias_buf ibias_int ibias_dac
+ vbias3 vbias2 vbias1 vbias0 bias
xdreg ibias_reg ibias_reg 0 0 sg13_lv_nmos w=10u l=1u ng=2
xdint ibias_int ibias_int 0 0 sg13_lv_nmos w=10u l=1u ng=2
xddac ibias_dac ibias_dac 0 0 sg13_lv_nmos w=10u l=1u ng=2

* band 31 and tuning code 1023, the top of the range, every pin through 1 kohm to vdd
rband4 vdd band4 1k
rband3 vdd band3 1k
rband2 vdd band2 1k
rband1 vdd band1 1k
rband0 vdd band0 1k
rtune9 vdd tune9 1k
rtune8 vdd tune8 1k
rtune7 vdd tune7 1k
rtune6 vdd tune6 1k
rtune5 vdd tune5 1k
rtune4 vdd tune4 1k
rtune3 vdd tune3 1k
rtune2 vdd tune2 1k
rtune1 vdd tune1 1k
rtune0 vdd tune0 1k

* oscillator, divider, output buffer and loads
xvco tune9 tune8 tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 band4 band3 band2 band1 band0
+ vbias3 vbias2 vbias1 vbias0 oscillator_p oscillator_n vtune ibias_vco vreg vdd 0 vco
xdivider oscillator_p oscillator_n p3 p2 p1 p0 hold div_clk ibias_cml1 ibias_cml2 vreg vdd 0 divider
xbuffer oscillator_p oscillator_n out_p out_n ibias_buf vreg 0 output_buffer
cload_p out_p 0 150f
cload_n out_n 0 150f
cdiv_clk div_clk 0 40f

* A 0.8 pC kick across the tank starts the oscillator, as noise would.
ikick xvco.tank_p xvco.tank_n pulse(0 16m 0 5p 5p 50p 1)

* logic: hold requests, word schedule and the 27/28 toggle
* The chain is held from the start, as the sequencer holds it, which also gives the operating point
* a defined state in every latch.
vstart start_v 0 pwl(0 1 {start} 1 {start + 10p} 0)
varm1 arm1_v 0 pwl(0 0 {arm1} 0 {arm1 + 10p} 1)
vrelease1 release1_v 0 pwl(0 0 {release1} 0 {release1 + 10p} 1)
varm2 arm2_v 0 pwl(0 0 {arm2} 0 {arm2 + 10p} 1)
vrelease2 release2_v 0 pwl(0 0 {release2} 0 {release2 + 10p} 1)
vtoggle_rst toggle_rst_v 0 pwl(0 1 {word2 + 1n} 1 {word2 + 1n + 10p} 0)
vtoggle_on toggle_on_v 0 pwl(0 0 {word2} 0 {word2 + 10p} 1)
vafter_word1 after_word1_v 0 pwl(0 0 {word1} 0 {word1 + 10p} 1)
aschedule [arm1_v release1_v arm2_v release2_v toggle_rst_v toggle_on_v after_word1_v]
+ [arm1_d release1_d arm2_d release2_d toggle_rst_d toggle_on_d after_word1_d] schedule_bridge
acells [xdivider.f4 xdivider.f5 div_clk] [f4_d f5_d div_clk_d] cmos_bridge
aboth_high [f4_d f5_d] both_high and2
aboth_low [f4_d f5_d] both_low nor2
ahold1 arm1_d both_high NULL release1_d hold1 NULL register_fast
ahold2 arm2_d both_low NULL release2_d hold2 NULL register_fast
ahold12 [hold1 hold2] hold12_d or2
atoggle toggle_n div_clk_d NULL toggle_rst_d toggle_q toggle_n register_logic
anot_on toggle_on_d toggle_off invert
ap2_d [toggle_off toggle_q] p2_d or2
* p1 = p0 = not after_word1 or (toggle_on and toggle_n), from inputs that are low at the operating point:
* the same word built as before_word1 or (toggle_on and toggle_n), before_word1 high there, failed the
* operating point at tt
aon_low_b [toggle_on_d toggle_n] on_low_b nand2
ap10_d [after_word1_d on_low_b] p10_d nand2
aout [hold12_d p2_d p10_d] [hold12_unit p2_unit p10_unit] to_analog
.model schedule_bridge adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
.model cmos_bridge adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay=1p fall_delay=1p)
.model nor2 d_nor(rise_delay=1p fall_delay=1p)
.model or2 d_or(rise_delay=1p fall_delay=1p)
.model nand2 d_nand(rise_delay=1p fall_delay=1p)
.model register_fast d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model register_logic d_dff(clk_delay={logic_delay} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)

* logic outputs through 1 kohm: 31 before hold 1, 28 in hold 1, 27 in hold 2, then 27 and 28 in turn
* The start hold is analog: with all three holds through the logic's bridge, the operating point
* failed at fast once the program latch was in.
bhold hold_source 0 v={vdd}*max(v(start_v), v(hold12_unit))
ep2 p2_source 0 p2_unit 0 {vdd}
vp3 p3_source 0 {vdd}
ep1 p1_source 0 p10_unit 0 {vdd}
ep0 p0_source 0 p10_unit 0 {vdd}
rhold hold_source hold 1k
rp3 p3_source p3 1k
rp2 p2_source p2 1k
rp1 p1_source p1 1k
rp0 p0_source p0 1k

* values for the control script
vvdd vdd_value 0 {vdd}
vlogic logic_value 0 {logic_delay}
vstop stop_value 0 {tstop}
rvdd vdd_value 0 1meg
rlogic logic_value 0 1meg
rstop stop_value 0 1meg

* A held chain leaves its keeper rails and clamped clock nodes without a DC path, so the operating
* point needs a small shunt on every node (100 Mohm) and a larger gmin. The bias core gets its typical
* levels as guesses. At fast, gmin and source stepping both fail on this deck (the bias core's diode
* is where they stop), so there every node starts from the deck's own fast solution.
.if (vdd > 1.23)
.include $ROOT/benches/divider_fast.nodeset
.else
.nodeset v(xbias.pg)=0.61 v(xbias.va)=0.68 v(xbias.vb)=0.68 v(xbias.ve)=0.63
.endif
.option method=trap rshunt=1e8 gmin=1e-9
.tran 5p {tstop} 0 5p

.control
run
let supply = v(vdd_value)[0]
let half = supply/2
let settle = v(logic_value)[0] + 0.8e-9
let t_stop = v(stop_value)[0]
let swing = v(oscillator_p) - v(oscillator_n)

* holds 1 and 2: assertion, the cells' outputs then, and release
meas tran assert1 when v(hold)=$&half rise=1
meas tran assert2 when v(hold)=$&half rise=2
meas tran release1 when v(hold)=$&half fall=2
meas tran release2 when v(hold)=$&half fall=3
meas tran f4_hold1 find v(xdivider.f4) at=$&assert1
meas tran f5_hold1 find v(xdivider.f5) at=$&assert1
meas tran f4_hold2 find v(xdivider.f4) at=$&assert2
meas tran f5_hold2 find v(xdivider.f5) at=$&assert2

* oscillator frequency over 40 cycles from each release
meas tran start1 when swing=0 rise=1 from=$&release1
meas tran end1 when swing=0 rise=41 from=$&release1
meas tran start2 when swing=0 rise=1 from=$&release2
meas tran end2 when swing=0 rise=41 from=$&release2
let f_release1 = 40/(end1 - start1)
let f_release2 = 40/(end2 - start2)

* first edge after each release, in oscillator cycles
meas tran first1 when v(div_clk)=$&half rise=1 from=$&release1
meas tran first2 when v(div_clk)=$&half rise=1 from=$&release2
meas tran p0_hold1 find v(p0) at=$&release1
meas tran p1_hold1 find v(p1) at=$&release1
meas tran p2_hold1 find v(p2) at=$&release1
meas tran p3_hold1 find v(p3) at=$&release1
meas tran p0_hold2 find v(p0) at=$&release2
meas tran p1_hold2 find v(p1) at=$&release2
meas tran p2_hold2 find v(p2) at=$&release2
meas tran p3_hold2 find v(p3) at=$&release2
let modulus_high = 16 + 8*(p3_hold1 gt half) + 4*(p2_hold1 gt half) + 2*(p1_hold1 gt half) + (p0_hold1 gt half)
let modulus_low = 16 + 8*(p3_hold2 gt half) + 4*(p2_hold2 gt half) + 2*(p1_hold2 gt half) + (p0_hold2 gt half)
let first_period_high_cycles = (first1 - release1)*f_release1
let first_period_low_cycles = (first2 - release2)*f_release2
let first_error_high_cycles = first_period_high_cycles - modulus_high
let first_error_low_cycles = first_period_low_cycles - modulus_low
let cell4_hold_high_v = f5_hold1
let cell4_hold_low_v = f5_hold2
let f4_hold_high_v = f4_hold1
let f4_hold_low_v = f4_hold2
print cell4_hold_high_v f4_hold_high_v cell4_hold_low_v f4_hold_low_v
print modulus_high first_period_high_cycles first_error_high_cycles
print modulus_low first_period_low_cycles first_error_low_cycles

* oscillator frequency over the 27/28 run, as many whole cycles as fit
let span_cycles = floor((t_stop - release2 - 0.5e-9)*f_release2) - 1
meas tran run_start when swing=0 rise=1 from=$&release2
meas tran run_end when swing=0 rise=$&span_cycles from=$&release2
let f_run = (span_cycles - 1)/(run_end - run_start)

* div_clk rising edges after release 2; the release stands for edge 0
let count = floor((t_stop - release2)*f_run/28)
let edge = vector(count + 1)
let edge[0] = release2
let k = 1
while k le count
  meas tran edge_time when v(div_clk)=$&half rise=$&k from=$&release2
  let edge[k] = edge_time
  let k = k + 1
end

* word in force after each edge
let word = vector(count + 1)
let word[0] = modulus_low
let k = 1
while k le count
  let sample = edge[k] + settle
  meas tran p3_level find v(p3) at=$&sample
  meas tran p2_level find v(p2) at=$&sample
  meas tran p1_level find v(p1) at=$&sample
  meas tran p0_level find v(p0) at=$&sample
  let word[k] = 16 + 8*(p3_level gt half) + 4*(p2_level gt half) + 2*(p1_level gt half) + (p0_level gt half)
  let k = k + 1
end

* every period after the first against the word in force one edge before it
let count_errors = 0
let period_checks = 0
let worst_miss_cycles = 0
let periods_27 = 0
let periods_28 = 0
let k = 1
while k lt count
  let expected = word[k - 1]
  let cycles = (edge[k + 1] - edge[k])*f_run
  let miss = abs(cycles - expected)
  let period_checks = period_checks + 1
  if miss gt worst_miss_cycles
    let worst_miss_cycles = miss
  end
  if miss gt 0.5
    let count_errors = count_errors + 1
  end
  if expected eq 27
    let periods_27 = periods_27 + 1
  end
  if expected eq 28
    let periods_28 = periods_28 + 1
  end
  let k = k + 1
end
let f_osc_ghz = f_run/1e9
print f_osc_ghz period_checks periods_27 periods_28 count_errors worst_miss_cycles

* supply currents and swings over the 27/28 run
meas tran ivreg avg i(vregulator) from=$&run_start to=$&run_end
meas tran ivdd avg i(vsupply) from=$&run_start to=$&run_end
meas tran clock_pp pp v(xdivider.xcell1.ckp) from=$&run_start to=$&run_end
let ivreg_ma = -1e3*ivreg
let ivdd_ma = -1e3*ivdd
let cell1_clock_pp_v = clock_pp
print ivreg_ma ivdd_ma cell1_clock_pp_v
.endc

* largest voltage on any sg13_lv device over the run
.include $ROOT/benches/divider_stress.inc
.end
