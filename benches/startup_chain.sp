* SCARLO start-up of bias, regulator, oscillator and divider from a 1 us supply ramp
.include $ROOT/circuits/vco.spice
.include $ROOT/circuits/divider.spice

* supplies ramp together over 1 us, each through 0.5 ohm
vsupply vdd_source 0 pwl(0 0 1u {vdd})
rsupply vdd_source vdd 0.5
vsupply18 vdd18_source 0 pwl(0 0 1u {vdd18})
rsupply18 vdd18_source vdd18 0.5

* logic outputs follow vdd through 1 kohm: bias_rst held 0.5 us after the ramp (the 64-cycle fast
* start), band 16, tuning code 512, modulus 29, and the divider never held, so the first div_clk
* edge shows when the whole chain runs
vrst rst_source 0 pwl(0 0 1u {vdd} 1.5u {vdd} 1.50005u 0)
rrst rst_source bias_rst 1k
vhigh high_source 0 pwl(0 0 1u {vdd})
rhigh_band4 high_source band4 1k
rhigh_tune9 high_source tune9 1k
rhigh_p3 high_source p3 1k
rhigh_p2 high_source p2 1k
rhigh_p0 high_source p0 1k
rlow_band3 band3 0 1k
rlow_band2 band2 0 1k
rlow_band1 band1 0 1k
rlow_band0 band0 0 1k
rlow_tune8 tune8 0 1k
rlow_tune7 tune7 0 1k
rlow_tune6 tune6 0 1k
rlow_tune5 tune5 0 1k
rlow_tune4 tune4 0 1k
rlow_tune3 tune3 0 1k
rlow_tune2 tune2 0 1k
rlow_tune1 tune1 0 1k
rlow_tune0 tune0 0 1k
rlow_p1 p1 0 1k
rlow_hold div_hold 0 1k

xbias vdd 0 bias_rst vref ibias_reg ibias_vco ibias_cml1 ibias_cml2 ibias_buf ibias_int ibias_dac
+ vbias3 vbias2 vbias1 vbias0 bias
xregulator vdd18 vreg vref vreg_ok ibias_reg 0 regulator
xvco tune9 tune8 tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 band4 band3 band2 band1 band0
+ vbias3 vbias2 vbias1 vbias0 oscillator_p oscillator_n vtune ibias_vco vreg vdd 0 vco
xdivider oscillator_p oscillator_n p3 p2 p1 p0 div_hold div_clk ibias_cml1 ibias_cml2 vreg vdd 0 divider

xbuffer oscillator_p oscillator_n out_p out_n ibias_buf vreg 0 output_buffer
cload_p out_p 0 150f
cload_n out_n 0 150f

* loads: the TDC's bias inputs as mirror diodes and the PFD's div input
xdint ibias_int ibias_int 0 0 sg13_lv_nmos w=10u l=1u ng=2
xddac ibias_dac ibias_dac 0 0 sg13_lv_nmos w=10u l=1u ng=2
cdiv div_clk 0 10f

* A 5 fC kick across the tank every 20 ns stands in for noise, so the oscillator starts as soon as
* its loop gain allows and not from a simulator's exact symmetry.
ikick xvco.tank_p xvco.tank_n pulse(0 100u 0 5p 5p 40p 20n)

* Gear integration: with trap the fast-corner run stopped at 0.79 us on a time step of 1e-23 s in a
* divider HBT driven into saturation while vreg ramps
.option method=gear
.save v(vdd) v(vreg) v(vreg_ok) v(div_clk) v(oscillator_p) v(oscillator_n)
.control
tran 5p 3u
meas tran vreg_ok_t when v(vreg_ok)=0.75 rise=last
let swing = v(oscillator_p) - v(oscillator_n)
meas tran oscillator_t when swing=0.2 rise=1
meas tran vdd_end find v(vdd) at=3u
let half = vdd_end / 2
* A held CMOS output crosses half of vdd once on the ramp, so edges are taken after the ramp
meas tran div_first when v(div_clk)=half rise=1 from=1u
meas tran div_eleventh when v(div_clk)=half rise=11 from=1u
meas tran vreg_end find v(vreg) at=3u
let vreg_ok_us = 1e6 * vreg_ok_t
let oscillator_us = 1e6 * oscillator_t
let first_div_clk_us = 1e6 * div_first
let div_period_ns = 1e9 * (div_eleventh - div_first) / 10
echo "vreg_ok_us = $&vreg_ok_us"
echo "oscillator_us = $&oscillator_us"
echo "first_div_clk_us = $&first_div_clk_us"
echo "div_period_ns = $&div_period_ns"
echo "vreg_end_v = $&vreg_end"
.endc
.end
