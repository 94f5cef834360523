* SCARLO regulator bench, 14 mA load
.include ../circuits/regulator.spice

.param wload=20u

* supplies, reference and bias
vin vdd18 0 {vdd18} ac 1
vrefs vref_src 0 0.6
xrref vref_src vref 0 rppd w=1u l=38.7u
xcref vref 0 cap_cmim w=80u l=80u
ib 0 ibias 50u

xreg vdd18 vreg vref vreg_ok ibias 0 regulator

* load: 107 ohm of rppd for 14 mA, extra current for dropout and the step
vsense vreg load 0
xrload load 0 0 rppd w={wload} l=8u
iextra vreg 0 dc 0 pwl(0 0 2u 0 2.1u 10m 6u 10m 6.1u 0)
xok vreg_ok_in vreg_ok 0 0 sg13_hv_nmos w=2u l=0.45u
vok_in vreg_ok_in 0 0

.option method=trap
.control

* operating point at 14 mA
op
let vtop = v(vdd18)
set vtop = "$&vtop"
let vreg_v = v(vreg)
let iq_ma = 1e3 * (-i(vin) - i(vsense))
let iload_ma = 1e3 * i(vsense)
let iadd = 20m - i(vsense)
set iadd = "$&iadd"
let ok_v = v(vreg_ok)
echo "vreg_v = $&vreg_v"
echo "iq_ma = $&iq_ma"
echo "iload_ma = $&iload_ma"
echo "vreg_ok_v = $&ok_v"

* supply rejection at 1 MHz
ac lin 1 1meg 1meg
let psrr_db = -db(v(vreg))
echo "psrr_db = $&psrr_db"

* dropout at 20 mA
alter iextra dc = $iadd
dc vin 1.9 1.4 -2m
let ref_index = floor((1.9 - $vtop) / 2m + 0.5)
let vlim = 0.99 * v(vreg)[ref_index]
set vlim = "$&vlim"
meas dc vin_drop when v(vreg)=$vlim fall=1
let dropout_mv = 1e3 * (vin_drop - vlim)
echo "dropout_mv = $&dropout_mv"

* load step, 5 to 15 mA and back with 100 ns edges
alter iextra dc = 0
alterparam wload = 7.2u
reset
tran 1n 10u
meas tran v_low avg v(vreg) from=1.5u to=2u
meas tran v_high avg v(vreg) from=5.5u to=6u
meas tran v_end avg v(vreg) from=9.5u to=10u
meas tran v_min min v(vreg) from=2u to=6u
meas tran v_max max v(vreg) from=6u to=10u
let step_drop_mv = 1e3 * (v_low - v_min)
let step_overshoot_mv = 1e3 * (v_max - v_end)
let band = 7.5m
let outside = (abs(v(vreg) - v_high) gt band) * (time gt 2u) * (time lt 6u)
let late = vecmax(outside * time) - 2u
let settle_up_us = 1e6 * (late gt 0) * late
let outside = (abs(v(vreg) - v_end) gt band) * (time gt 6u)
let late = vecmax(outside * time) - 6u
let settle_down_us = 1e6 * (late gt 0) * late
echo "step_drop_mv = $&step_drop_mv"
echo "step_overshoot_mv = $&step_overshoot_mv"
echo "settle_up_us = $&settle_up_us"
echo "settle_down_us = $&settle_down_us"
.endc
.end
