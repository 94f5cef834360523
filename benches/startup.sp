* SCARLO start-up of bias and regulator from a 1 us supply ramp
.include ../circuits/bias.spice
.include ../circuits/regulator.spice

* supplies ramp together over 1 us
vdd vdd 0 pwl(0 0 1u {vdd})
vin vdd18 0 pwl(0 0 1u {vdd18})

* bias_rst from the logic: follows vdd, held 0.5 us after the ramp, 1 kohm and 50 ps edges
vrst rst_src 0 pwl(0 0 1u {vdd} 1.5u {vdd} 1.50005u 0)
xrrst rst_src rst 0 rppd w=0.5u l=1.81u

xbias vdd 0 rst vref ibias_reg ibias_vco ibias_cml1 ibias_cml2 ibias_buf ibias_int ibias_dac
+ vbias3 vbias2 vbias1 vbias0 bias
xreg vdd18 vreg vref vreg_ok ibias_reg 0 regulator

* mirror diodes standing in for the blocks' bias inputs
xdvco vco_diode vco_diode 0 0 sg13_lv_nmos w=10u l=1u ng=2
vsvco ibias_vco vco_diode 0
xdcml1 ibias_cml1 ibias_cml1 0 0 sg13_lv_nmos w=10u l=1u ng=2
xdcml2 ibias_cml2 ibias_cml2 0 0 sg13_lv_nmos w=10u l=1u ng=2
xdbuf ibias_buf ibias_buf 0 0 sg13_lv_nmos w=10u l=1u ng=2
xdint ibias_int ibias_int 0 0 sg13_lv_nmos w=10u l=1u ng=2
xddac ibias_dac ibias_dac 0 0 sg13_lv_nmos w=10u l=1u ng=2

* 14 mA of oscillator and CML cells as 107 ohm of rppd, varactor gates as MIM
xrload vreg 0 0 rppd w=20u l=8u
xcv3 vbias3 0 cap_cmim w=20u l=20u
xcv2 vbias2 0 cap_cmim w=20u l=20u
xcv1 vbias1 0 cap_cmim w=20u l=20u
xcv0 vbias0 0 cap_cmim w=20u l=20u

* vreg_ok into a level-tolerant logic input
xok ok_drain vreg_ok 0 0 sg13_hv_nmos w=2u l=0.45u
vok ok_drain 0 0

.option method=trap
.control
tran 2n 8u
meas tran vref_final avg v(vref) from=7.5u to=8u
meas tran vreg_final avg v(vreg) from=7.5u to=8u
meas tran vreg_ok_t when v(vreg_ok)=0.75 rise=last
meas tran ok_end find v(vreg_ok) at=8u
meas tran vreg_peak max v(vreg) from=0 to=8u
meas tran vref_peak max v(vref) from=0 to=8u
let outside = (abs(v(vref) - vref_final) gt 0.01 * vref_final) * time
let vref_settled_us = 1e6 * vecmax(outside)
let vreg_ok_us = 1e6 * vreg_ok_t
let idd_ua = -1e6 * i(vdd)
let ivco_ua = 1e6 * i(vsvco)
meas tran bias_idd avg idd_ua from=7.5u to=8u
meas tran ibias_ua avg ivco_ua from=7.5u to=8u
echo "vref_settled_us = $&vref_settled_us"
echo "vreg_ok_us = $&vreg_ok_us"
echo "vref_v = $&vref_final"
echo "vreg_v = $&vreg_final"
echo "vreg_peak_v = $&vreg_peak"
echo "vref_peak_v = $&vref_peak"
echo "vreg_ok_end_v = $&ok_end"
echo "bias_idd_ua = $&bias_idd"
echo "ibias_ua = $&ibias_ua"
.endc

* largest voltage on any sg13_lv device over the run
.include $ROOT/benches/startup_stress.inc
.end
