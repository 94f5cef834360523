* SCARLO tuning DAC bench: DC transfer over every code, output pole

vsupply vdd 0 {vdd} ac 1
* The code is swept in dc and held in ac. In tran it makes the mid-scale carry, 511 to 512.
vcode code 0 dc 0 pwl(0 511.25 2n 511.25 2.001n 512.25)

* code to bits, through the logic's source resistance
btune9 tune9_src 0 v = {vdd} * (floor(v(code) / 512) - 2 * floor(v(code) / 1024))
rtune9 tune9_src tune9 1k
ctune9 tune9 0 10f
btune8 tune8_src 0 v = {vdd} * (floor(v(code) / 256) - 2 * floor(v(code) / 512))
rtune8 tune8_src tune8 1k
ctune8 tune8 0 10f
btune7 tune7_src 0 v = {vdd} * (floor(v(code) / 128) - 2 * floor(v(code) / 256))
rtune7 tune7_src tune7 1k
ctune7 tune7 0 10f
btune6 tune6_src 0 v = {vdd} * (floor(v(code) / 64) - 2 * floor(v(code) / 128))
rtune6 tune6_src tune6 1k
ctune6 tune6 0 10f
btune5 tune5_src 0 v = {vdd} * (floor(v(code) / 32) - 2 * floor(v(code) / 64))
rtune5 tune5_src tune5 1k
ctune5 tune5 0 10f
btune4 tune4_src 0 v = {vdd} * (floor(v(code) / 16) - 2 * floor(v(code) / 32))
rtune4 tune4_src tune4 1k
ctune4 tune4 0 10f
btune3 tune3_src 0 v = {vdd} * (floor(v(code) / 8) - 2 * floor(v(code) / 16))
rtune3 tune3_src tune3 1k
ctune3 tune3 0 10f
btune2 tune2_src 0 v = {vdd} * (floor(v(code) / 4) - 2 * floor(v(code) / 8))
rtune2 tune2_src tune2 1k
ctune2 tune2 0 10f
btune1 tune1_src 0 v = {vdd} * (floor(v(code) / 2) - 2 * floor(v(code) / 4))
rtune1 tune1_src tune1 1k
ctune1 tune1 0 10f
btune0 tune0_src 0 v = {vdd} * (floor(v(code)) - 2 * floor(v(code) / 2))
rtune0 tune0_src tune0 1k
ctune0 tune0 0 10f

xdut tune9 tune8 tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 vtune vdd 0 tune_dac

.control
set num_threads=1

* transfer, one operating point a code
* The sweep sits 0.25 above each integer so that floor() never straddles a bit edge.
dc vcode 0.25 1023.25 1
let vt = v(vtune)
let lsb = (vt[1023] - vt[0]) / 1023
let step = (vt[1,1023] - vt[0,1022]) / lsb
let dnl = step - 1
let inl = (vt - vt[0]) / lsb - (v(code) - 0.25)
let vtune_low_mv = 1e3 * vt[0]
let vtune_high_mv = 1e3 * vt[1023]
let range_mv = 1e3 * (vt[1023] - vt[0])
let range_vdd = (vt[1023] - vt[0]) / v(vdd)[0]
let mid_step_lsb = step[511]
let quarter_step_lsb = step[255]
let three_quarter_step_lsb = step[767]
let dnl_worst_lsb = vecmax(abs(dnl))
let step_min_lsb = vecmin(step)
let inl_worst_lsb = vecmax(abs(inl))
echo "vtune_low_mv = $&vtune_low_mv"
echo "vtune_high_mv = $&vtune_high_mv"
echo "range_mv = $&range_mv"
echo "range_vdd = $&range_vdd"
echo "quarter_step_lsb = $&quarter_step_lsb"
echo "mid_step_lsb = $&mid_step_lsb"
echo "three_quarter_step_lsb = $&three_quarter_step_lsb"
echo "dnl_worst_lsb = $&dnl_worst_lsb"
echo "step_min_lsb = $&step_min_lsb"
echo "inl_worst_lsb = $&inl_worst_lsb"
let tune_code = floor(v(code))
setscale tune_code
wrdata tune_dac_transfer.txt vt
let v_settled = vt[512]
set lsb = "$&lsb"
set v_settled = "$&v_settled"

* output pole at mid-scale, from the supply
alter vcode dc = 512.25
ac dec 50 1meg 1g
let gain_db = vdb(vtune)
let gain_ref = gain_db[0] - 3
meas ac pole_hz when vdb(vtune) = gain_ref fall=1
let pole_mhz = pole_hz / 1e6
echo "pole_mhz = $&pole_mhz"

* mid-scale carry: skew of segment leg 8 on against binary leg 5 off, and the glitch on vtune
* A 1 LSB step should stay between its start and its settled value from the dc sweep, so the
* glitch is the larger excursion outside that band.
let half_vdd = v(vdd)[0] / 2
set half_vdd = "$&half_vdd"
alter vcode dc = 511.25
tran 10p 5n
meas tran t_segment when v(xdut.segleg8) = $half_vdd rise=1
meas tran t_binary when v(xdut.leg5) = $half_vdd fall=1
meas tran v_start find v(vtune) at=1.9n
meas tran v_low min v(vtune) from=2n to=5n
meas tran v_high max v(vtune) from=2n to=5n
let carry_skew_ps = 1e12 * (t_segment - t_binary)
let glitch_lsb = max(v_start - v_low, v_high - $v_settled) / $lsb
echo "carry_skew_ps = $&carry_skew_ps"
echo "glitch_lsb = $&glitch_lsb"
.endc
.end
