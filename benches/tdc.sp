* SCARLO TDC bench, gain, static offset and overload recovery
.include $ROOT/circuits/tdc.spice

* supplies and bias
vdd vdd 0 {vdd}
vdd_buf vdd_buf 0 {vdd}
* the integrator's and the DAC's currents from the bias cell, as in the loop
xbias vdd 0 0 vref ibias_reg ibias_vco ibias_cml1 ibias_cml2 ibias_buf ibias_int ibias_dac vbias3 vbias2 vbias1 vbias0 bias
rload_reg ibias_reg 0 10k
rload_vco ibias_vco 0 10k
rload_cml1 ibias_cml1 0 10k
rload_cml2 ibias_cml2 0 10k
rload_buffer ibias_buf 0 10k

* reference, 50 ohm source with 200 ps edges
vref ref_src 0 pulse(0 {vdd} 1n 200p 200p 3.8n 8n)
rref ref_src ref_in 50
xbuf ref_in ref_clk vdd_buf 0 ref_buffer

* divider: its output stage as in the loop, cml_to_cmos fed by a copy of cell 2's mod_out (0.4 V
* below 1.5 V, 50 ps edges). A source through a resistor gives the PFD another edge, and the offset
* that the TDC reads moves with it.
* One pulse source a segment, in series, so that the offset steps without restarting the run.
* Offsets are set near -200, 0 and +200 ps, then +1.2 ns, 0, -1.2 ns and 0; the bench measures
* the real offset of every edge at the TDC's pins. The starts allow for the stage's 0.33 ns delay.
vseg1 div_src seg1 pulse(0 {vdd} 0.685n 50p 50p 3.95n 8n 17)
vseg2 seg1 seg2 pulse(0 {vdd} 136.885n 50p 50p 3.95n 8n 16)
vseg3 seg2 seg3 pulse(0 {vdd} 265.085n 50p 50p 3.95n 8n 16)
vseg4 seg3 seg4 pulse(0 {vdd} 394.085n 50p 50p 3.95n 8n 8)
vseg5 seg4 seg5 pulse(0 {vdd} 456.885n 50p 50p 3.95n 8n 8)
vseg6 seg5 seg6 pulse(0 {vdd} 519.685n 50p 50p 3.95n 8n 8)
vseg7 seg6 0 pulse(0 {vdd} 584.885n 50p 50p 3.95n 8n 8)
bmod_p mod_p 0 v=1.1+0.4*v(div_src)/{vdd}
bmod_n mod_n 0 v=1.5-0.4*v(div_src)/{vdd}
xdriver mod_n mod_p div vdd_buf 0 cml_to_cmos

* rst clears the PFD and the integrator from the operating point and is released midway between reference edges
vrst rst_src 0 pwl(0 {vdd} 5.1n {vdd} 5.15n 0)
rrst rst_src rst 1k

xtdc ref_clk div rst code6 code5 code4 code3 code2 code1 code0 ibias_int ibias_dac vdd 0 tdc

* logic input, clock tree and route, 60 fF on ref_clk, 40 fF on div and 15 fF a code bit
xcref ref_clk 0 cap_cmim w=6.27u l=6.27u
xcdiv div 0 cap_cmim w=5.1u l=5.1u
xc6 code6 0 cap_cmim w=3.1u l=3.1u
xc5 code5 0 cap_cmim w=3.1u l=3.1u
xc4 code4 0 cap_cmim w=3.1u l=3.1u
xc3 code3 0 cap_cmim w=3.1u l=3.1u
xc2 code2 0 cap_cmim w=3.1u l=3.1u
xc1 code1 0 cap_cmim w=3.1u l=3.1u
xc0 code0 0 cap_cmim w=3.1u l=3.1u

.option method=trap noinit
.control
tran 2p 650n 0 20p

let half = @vdd[dc] / 2
let vdiff = v(xtdc.out_p) - v(xtdc.out_n)
let count = (v(code6) + v(code5) + v(code4) + v(code3) + v(code2) + v(code1) + v(code0)) / @vdd[dc]

* every cycle: offset at the pins, integrator state just before the strobe, code after it
let cycles = 81
let offset = vector(cycles)
let state = vector(cycles)
let code = vector(cycles)
let k = 0
while k < cycles
  let edge = k + 1
  set edge_count = "$&edge"
  meas tran t_ref when v(ref_clk)=half rise=$edge_count
  meas tran t_div when v(div)=half rise=$edge_count
  let t_state = t_ref + 3.8e-9
  let t_code = t_ref + 6e-9
  meas tran v_state find vdiff at=$&t_state
  meas tran c_now find count at=$&t_code
  let offset[k] = 1e12 * (t_div - t_ref)
  let state[k] = v_state
  let code[k] = c_now
  let k = k + 1
end

* reading over 12 cycles of each segment
* Codes alone leave up to one code step in the integrator, so the change of its state over the
* window is added back at the design's 2 ps per mV (320 uA into 0.64 pF).
let sx = 0
let sy = 0
let sxy = 0
let sxx = 0
set names = ( m200 0 p200 )
set segment = 0
foreach first 4 20 36
  let next = $segment + 1
  set segment = "$&next"
  let last = $first + 12
  let code_last = last - 1
  let offset_first = $first + 1
  set range_code = "$first,$&code_last"
  set range_offset = "$&offset_first,$&last"
  let reading = 50 * mean(2 * code[$range_code] - 7) + 2000 * (state[last] - state[$first]) / 12
  let input = mean(offset[$range_offset])
  echo "tdc_input_ps_$names[$segment] = $&input"
  echo "tdc_reading_ps_$names[$segment] = $&reading"
  let sx = sx + input
  let sy = sy + reading
  let sxy = sxy + input * reading
  let sxx = sxx + input * input
end
let gain = (3 * sxy - sx * sy) / (3 * sxx - sx * sx)
let offset_ps = (sy - gain * sx) / 3
echo "tdc_gain = $&gain"
echo "tdc_offset_ps = $&offset_ps"

* overload: cycles until the code is back inside 1 to 6 once a 1.2 ns error is removed
* An overload whose codes do not sit at full scale counts as no recovery at all (8 cycles), so a clamp
* that swallows the error cannot pass for a fast one.
let worst = 0
let saturated = 1
foreach removed 57 73
  let k = $removed - 6
  while k < $removed
    let full = code[k]
    if $removed = 73
      let full = 7 - code[k]
    end
    if full < 6.5
      let saturated = 0
    end
    let k = k + 1
  end
  let k = $removed
  let stop = k + 8
  while (k < stop) and ((code[k] > 6.5) or (code[k] < 0.5))
    let k = k + 1
  end
  let cycles_out = k - $removed
  echo "overload_recovery_cycles_$removed = $&cycles_out"
  if cycles_out > worst
    let worst = cycles_out
  end
end
if saturated < 0.5
  let worst = 8
end
echo "overload_saturated = $&saturated"
echo "overload_recovery_cycles = $&worst"

* virtual grounds and outputs through the overload
meas tran vg_p_low min v(xtdc.vg_p) from=392n to=648n
meas tran vg_p_high max v(xtdc.vg_p) from=392n to=648n
meas tran vg_n_low min v(xtdc.vg_n) from=392n to=648n
meas tran vg_n_high max v(xtdc.vg_n) from=392n to=648n
meas tran vg_idle avg v(xtdc.vg_p) from=200n to=264n
meas tran diff_high max vdiff from=392n to=648n
meas tran diff_low min vdiff from=392n to=648n
let vg_low = vg_p_low
if vg_n_low < vg_low
  let vg_low = vg_n_low
end
let vg_high = vg_p_high
if vg_n_high > vg_high
  let vg_high = vg_n_high
end
let vg_drop_mv = 1e3 * (vg_idle - vg_low)
let vg_rise_mv = 1e3 * (vg_high - vg_idle)
let diff_high_mv = 1e3 * diff_high
let diff_low_mv = 1e3 * diff_low
echo "overload_vg_drop_mv = $&vg_drop_mv"
echo "overload_vg_rise_mv = $&vg_rise_mv"
echo "overload_diff_high_mv = $&diff_high_mv"
echo "overload_diff_low_mv = $&diff_low_mv"

* reset overlap and supply current near zero offset
meas tran up_width trig v(xtdc.up) val=half td=200n rise=1 targ v(xtdc.up) val=half td=200n fall=1
meas tran dn_width trig v(xtdc.dn) val=half td=200n rise=1 targ v(xtdc.dn) val=half td=200n fall=1
* the earlier input's pulse also carries the offset, so the overlap is the shorter of the two
let overlap = up_width
if dn_width < overlap
  let overlap = dn_width
end
let overlap_ps = 1e12 * overlap
echo "pfd_overlap_ps = $&overlap_ps"
meas tran itdc avg i(vdd) from=200n to=264n
let idd_ua = -1e6 * itdc
echo "idd_ua = $&idd_ua"
.endc
.end
