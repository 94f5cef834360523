* SCARLO TDC bench, mean code against divider offset
.include $ROOT/circuits/tdc.spice

* supplies and bias
vdd vdd 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
iint vdd_bias ibias_int 50u
idac vdd_bias ibias_dac 50u

* reference, 50 ohm source with 200 ps edges
vref ref_src 0 pulse(0 {vdd} 1n 200p 200p 3.8n 8n)
rref ref_src ref_in 50
xbuf ref_in ref_clk vdd_buf 0 ref_buffer

* divider and reset from logic, 1 kohm and 50 ps edges
* Each case places the divider's 50% point at the given offset after ref_clk's
vdiv div_src 0 pulse(0 {vdd} 1.075n 50p 50p 3.95n 8n)
rdiv div_src div 1k
* rst clears the PFD and the integrator from the operating point and is released midway between reference edges
vrst rst_src 0 pwl(0 {vdd} 5.1n {vdd} 5.15n 0)
rrst rst_src rst 1k


xtdc ref_clk div rst code6 code5 code4 code3 code2 code1 code0 ibias_int ibias_dac vdd 0 tdc

* logic loads, about 10 fF an input and 100 fF of clock tree
xcl ref_clk 0 cap_cmim w=8.2u l=8.2u
xc6 code6 0 cap_cmim w=2.6u l=2.6u
xc5 code5 0 cap_cmim w=2.6u l=2.6u
xc4 code4 0 cap_cmim w=2.6u l=2.6u
xc3 code3 0 cap_cmim w=2.6u l=2.6u
xc2 code2 0 cap_cmim w=2.6u l=2.6u
xc1 code1 0 cap_cmim w=2.6u l=2.6u
xc0 code0 0 cap_cmim w=2.6u l=2.6u

.option method=trap noinit
.control
* buffer delay, ref_src to ref_clk at 50%
tran 2p 20n 0 20p
let half = @vdd[dc] / 2
meas tran clk_edge when v(ref_clk)=half rise=2
let buffer_delay = clk_edge - 9.1e-9
let buffer_delay_ps = 1e12 * buffer_delay
echo "ref_buffer_delay_ps = $&buffer_delay_ps"
set buffer_delay = "$&buffer_delay"

set names = ( m300 m100 0 p50 p150 p300 )
set sx = 0
set sy = 0
set sxy = 0
set sxx = 0
set k = 0
foreach offset_ps -300 -100 0 50 150 300
  let t = $k + 1
  set k = "$&t"

  * alterparam with reset stops this deck with a too-small time step, so the source is altered in place
  let high = @vdd[dc]
  let delay = 1.075e-9 + $buffer_delay + $offset_ps * 1e-12
  alter @vdiv[pulse] = [ 0 $&high $&delay 50p 50p 3.95n 8n ]
  tran 2p 640n 0 20p

  * mean of s = 2c - 7 over the last 64 of 80 cycles
  meas tran vsup avg v(vdd) from=128n to=640n
  meas tran a6 avg v(code6) from=128n to=640n
  meas tran a5 avg v(code5) from=128n to=640n
  meas tran a4 avg v(code4) from=128n to=640n
  meas tran a3 avg v(code3) from=128n to=640n
  meas tran a2 avg v(code2) from=128n to=640n
  meas tran a1 avg v(code1) from=128n to=640n
  meas tran a0 avg v(code0) from=128n to=640n
  meas tran itdc avg i(vdd) from=128n to=640n
  meas tran ibuf avg i(vdd_buf) from=128n to=640n
  meas tran swing_max max v(xtdc.out_p) from=128n to=640n
  meas tran swing_min min v(xtdc.out_p) from=128n to=640n
  let vdiff = v(xtdc.out_p) - v(xtdc.out_n)
  meas tran diff_max max vdiff from=128n to=640n
  meas tran diff_min min vdiff from=128n to=640n
  let code = (a6 + a5 + a4 + a3 + a2 + a1 + a0) / vsup
  let mean_ps = 50 * (2 * code - 7)
  echo "mean_ps_$names[$k] = $&mean_ps"

  let t = $sx + $offset_ps
  set sx = "$&t"
  let t = $sy + mean_ps
  set sy = "$&t"
  let t = $sxy + $offset_ps * mean_ps
  set sxy = "$&t"
  let t = $sxx + $offset_ps * $offset_ps
  set sxx = "$&t"
end

* straight-line fit, then current and swing of the last case
let n = 6
let gain = (n * $sxy - $sx * $sy) / (n * $sxx - $sx * $sx)
let offset_fit = ($sy - gain * $sx) / n
let idd_ua = -1e6 * itdc
let idd_buf_ua = -1e6 * ibuf
let out_swing_mv = 1e3 * (swing_max - swing_min)
let diff_max_mv = 1e3 * diff_max
let diff_min_mv = 1e3 * diff_min
echo "gain = $&gain"
echo "offset_ps = $&offset_fit"
echo "idd_ua = $&idd_ua"
echo "idd_buffer_ua = $&idd_buf_ua"
echo "out_p_swing_mv = $&out_swing_mv"
echo "out_diff_max_mv = $&diff_max_mv"
echo "out_diff_min_mv = $&diff_min_mv"
.endc
.end
