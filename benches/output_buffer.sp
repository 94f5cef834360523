* SCARLO output buffer at 3.7 GHz, 150 fF a side
.include ../circuits/output_buffer.spice

.param amp=0.3

* regulated supply and bias
vreg vreg 0 1.5
ib 0 ibias 50u

* oscillator emitter followers: vreg - 0.9 V common mode, 50 ohm source
vp src_p 0 sin(0.6 {amp} 3.7g 0 0 0)
vn src_n 0 sin(0.6 {amp} 3.7g 0 0 180)
xrsp src_p in_p 0 rppd w=4u l=0.5u
xrsn src_n in_n 0 rppd w=4u l=0.5u

xbuf in_p in_n out_p out_n ibias vreg 0 output_buffer

* multiplier input, 150 fF a side
xclp out_p 0 cap_cmim w=10u l=10u
xcln out_n 0 cap_cmim w=10u l=10u

.option method=trap
.control
foreach peak_mv 300 500
  alterparam amp = {$peak_mv * 1e-3}
  reset
  tran 2p 4n 0 2p
  let vd = v(out_p) - v(out_n)
  meas tran vd_max max vd from=2n to=4n
  meas tran vd_min min vd from=2n to=4n
  meas tran ireg avg i(vreg) from=2n to=4n
  let swing_mv = 500 * (vd_max - vd_min)
  let ivreg_ma = -1e3 * ireg
  echo "swing_mv_in$peak_mv = $&swing_mv"
  echo "ivreg_ma_in$peak_mv = $&ivreg_ma"
end
.endc
.end
