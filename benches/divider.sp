* Divider chain testbench: hold release, moduli 27 and 31, p switched every output period
.include ../circuits/div23_cml.spice
.include ../circuits/cmos_to_cml.spice
.include ../circuits/cml_to_cmos.spice
.include ../circuits/div23_cmos.spice
.include ../circuits/divider.spice

* oscillator frequencies
* The first segment runs at the top of the corner's highest band, picked from vdd because the deck
* sees no other sign of the corner. The second segment drops to 3.4 GHz without a phase step.
.param vdd=1.2
.param fa={vdd > 1.23 ? 4.1e9 : (vdd < 1.17 ? 3.6e9 : 3.74e9)}
.param fb=3.4e9
.param trelease=3n
.param tb={trelease + 124/fa}
.param ta={trelease + 323/fa}
.param tswitch={trelease + 461/fa}
.param tstop={tswitch + 110/fb}
.param swing=0.3
.param vreg_level=1.5
.param logic_delay=1.8n

* supplies and bias
vreg vreg_source 0 {vreg_level}
rreg vreg_source vreg 1
vdd vdd_source 0 {vdd}
rdd vdd_source vdd 1
vbias bias_supply 0 {vdd}
ib1 bias_supply ibias1 50u
ib2 bias_supply ibias2 50u
vload load_supply 0 {vdd}

* oscillator emitter followers, 100 ohm a side
bosc_p osc_p 0 v=0.6 + swing*sin(2*pi*(fa*min(time, tswitch) + fb*max(time - tswitch, 0)))
bosc_n osc_n 0 v=0.6 - swing*sin(2*pi*(fa*min(time, tswitch) + fb*max(time - tswitch, 0)))
rosc_p osc_p clk_p 100
rosc_n osc_n clk_n 100

* program word from the logic, registered on div_clk
* Mode b alternates 27 and 31 (p2 only), mode a with b alternates 27 and 28 (p2, p1, p0).
vmode_b mode_b_v 0 pwl(0 0 {tb} 0 {tb + 50p} 1)
vmode_a mode_a_v 0 pwl(0 0 {ta} 0 {ta + 50p} 1)
aclock [div_clk mode_a_v mode_b_v] [dclk mode_a mode_b] to_digital
atoggle toggle_d dclk NULL NULL toggle toggle_d register_toggle
anot_b mode_b mode_b_n invert
aa_only [mode_a mode_b_n] a_only and2
ab_toggle [mode_b toggle_d] b_toggle and2
ap2_d [a_only b_toggle] p2_d or2
ap10_d [mode_a mode_b toggle_d] p10_clear and3
ap2 p2_d dclk NULL NULL p2_q p2_n register_p
ap10 p10_clear dclk NULL NULL p10_q p10_n register_p
aword [p2_q p10_n p10_n] [p2_unit p1_unit p0_unit] to_analog
.model to_digital adc_bridge(in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=50p t_fall=50p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model and2 d_and(rise_delay=1p fall_delay=1p)
.model and3 d_and(rise_delay=1p fall_delay=1p)
.model or2 d_or(rise_delay=1p fall_delay=1p)
.model register_toggle d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model register_p d_dff(clk_delay={logic_delay} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
ep2 p2_source 0 p2_unit 0 {vdd}
ep1 p1_source 0 p1_unit 0 {vdd}
ep0 p0_source 0 p0_unit 0 {vdd}
vp3 p3_source 0 {vdd}
vhold hold_source 0 pwl(0 {vdd} {trelease} {vdd} {trelease + 50p} 0)
rp3 p3_source p3 1k
rp2 p2_source p2 1k
rp1 p1_source p1 1k
rp0 p0_source p0 1k
rhold hold_source hold 1k

* divider and its loads
xdivider clk_p clk_n p3 p2 p1 p0 hold div_clk ibias1 ibias2 vreg vdd 0 divider
cw_div_clk div_clk 0 15f
xload1_p load1 div_clk load_supply load_supply sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload1_n load1 div_clk 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload2_p load2 div_clk load_supply load_supply sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xload2_n load2 div_clk 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* values for the control script
vfa fa_value 0 {fa}
vfb fb_value 0 {fb}
vtswitch tswitch_value 0 {tswitch}
vtrelease trelease_value 0 {trelease}
vvdd vdd_value 0 {vdd}
vlogic logic_value 0 {logic_delay}
rfa fa_value 0 1meg
rfb fb_value 0 1meg
rtswitch tswitch_value 0 1meg
rtrelease trelease_value 0 1meg
rvdd vdd_value 0 1meg
rlogic logic_value 0 1meg

.option method=trap
.tran 5p {tstop} 0 5p

.control
run
let f_top = v(fa_value)[0]
let f_low = v(fb_value)[0]
let t_switch = v(tswitch_value)[0]
let t_release = v(trelease_value)[0]
let supply = v(vdd_value)[0]
let settle = v(logic_value)[0] + 0.8e-9
let half = supply / 2

* div_clk rising edges
let count = 19
let edge = vector(19)
let k = 0
while k lt count
  let index = k + 1
  meas tran edge_time when v(div_clk)=$&half rise=$&index
  let edge[k] = edge_time
  let k = k + 1
end

* program word in force after each edge
let word = vector(19)
let k = 0
while k lt count
  let sample = edge[k] + settle
  meas tran p2_level find v(p2) at=$&sample
  meas tran p1_level find v(p1) at=$&sample
  meas tran p0_level find v(p0) at=$&sample
  meas tran p3_level find v(p3) at=$&sample
  let word[k] = 16 + 8*(p3_level gt half) + 4*(p2_level gt half) + 2*(p1_level gt half) + (p0_level gt half)
  let k = k + 1
end

* each period against the word written one edge before it
let period_errors = 0
let period_checks = 0
let worst_tvco = 0
let sum27 = 0
let n27 = 0
let sum31 = 0
let n31 = 0
let k = 1
while k lt count - 1
  let start = edge[k]
  let stop = edge[k + 1]
  let length = stop - start
  let expected = word[k - 1]
  let f_used = 0
  if stop lt t_switch
    let f_used = f_top
  end
  if start gt t_switch
    let f_used = f_low
  end
  if f_used gt 0
    let miss = abs(length*f_used - expected)
    let period_checks = period_checks + 1
    if miss gt worst_tvco
      let worst_tvco = miss
    end
    if miss gt 0.1
      let period_errors = period_errors + 1
    end
    if f_used eq f_top
      if expected eq 27
        let sum27 = sum27 + length
        let n27 = n27 + 1
      end
      if expected eq 31
        let sum31 = sum31 + length
        let n31 = n31 + 1
      end
    end
  end
  let k = k + 1
end
let period27_ns = 1e9*sum27/n27
let period31_ns = 1e9*sum31/n31
let period27_error_ps = 1e12*abs(sum27/n27 - 27/f_top)
let period31_error_ps = 1e12*abs(sum31/n31 - 31/f_top)
let period_error_tvco = worst_tvco
let first_edge_tvco = (edge[0] - t_release)*f_top
let top_ghz = f_top/1e9
print top_ghz period27_ns period31_ns period27_error_ps period31_error_ps
print period_checks period_errors period_error_tvco first_edge_tvco

* edges and delay, on the fifth edge at the top frequency
let rise_from = supply*0.2
let rise_to = supply*0.8
meas tran div_clk_rise trig v(div_clk) val=$&rise_from rise=5 targ v(div_clk) val=$&rise_to rise=5
meas tran div_clk_fall trig v(div_clk) val=$&rise_to fall=5 targ v(div_clk) val=$&rise_from fall=5
let div_clk_rise_ps = 1e12*div_clk_rise
let div_clk_fall_ps = 1e12*div_clk_fall
meas tran swallow_end when v(xdivider.m2_p)=v(xdivider.m2_n) fall=5
meas tran oscillator_zero when v(clk_p)=v(clk_n) rise=1
let launch = swallow_end - oscillator_zero
let launch = launch - floor(launch*f_top)/f_top
let delay_ps = 1e12*(launch + edge[4] - swallow_end)
print div_clk_rise_ps div_clk_fall_ps delay_ps

* supply currents over whole periods at the top frequency
let window_start = edge[4]
let window_stop = edge[12]
meas tran ivreg avg i(vreg) from=$&window_start to=$&window_stop
meas tran ivdd avg i(vdd) from=$&window_start to=$&window_stop
meas tran ibias_level avg v(ibias1) from=$&window_start to=$&window_stop
let ivreg_ma = -1e3*ivreg
let ivdd_ma = -1e3*ivdd
let ibias_v = ibias_level
print ivreg_ma ivdd_ma ibias_v
.endc

.end
