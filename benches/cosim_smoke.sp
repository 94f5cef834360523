SCARLO logic in d_cosim, smoke test of the Verilator build
* Run from the repository root after the co-simulation build:
*   ngspice -b benches/cosim_smoke.sp

* clocks, 125 MHz reference and a div_clk of 8.1 ns
vref ref_a 0 pulse(0 1.2 0 20p 20p 3.98n 8n)
vdiv div_a 0 pulse(0 1.2 2.5n 20p 20p 4.03n 8.1n)
aclocks [ref_a div_a] [ref_clk div_clk] clock_bridge
.model clock_bridge adc_bridge(in_low=0.6 in_high=0.6 rise_delay=10p fall_delay=10p)

* reset, supply flag, TDC code and register writes
astimulus [rst_n vreg_ok c6 c5 c4 c3 c2 c1 c0 we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0] stimulus
.model stimulus d_source(input_file="tests/cases/cosim_smoke.vec")

* logic
acore [ref_clk div_clk rst_n vreg_ok c6 c5 c4 c3 c2 c1 c0 we a3 a2 a1 a0
+ d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 b4 b3 b2 b1 b0 p3 p2 p1 p0
+ div_hold pfd_rst bias_rst lock cal_fail] scarlo
.model scarlo d_cosim(simulation="build/cosim/scarlo_cosim.so" delay=100p)

* outputs back to voltages, 1 V for a one
aoutputs [t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 p3 p2 p1 p0 div_hold pfd_rst bias_rst lock]
+ [vt9 vt8 vt7 vt6 vt5 vt4 vt3 vt2 vt1 vt0 vp3 vp2 vp1 vp0 vhold vpfd vbias vlock] level
.model level dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

btune tune 0 v=512*v(vt9)+256*v(vt8)+128*v(vt7)+64*v(vt6)+32*v(vt5)+16*v(vt4)
+ +8*v(vt3)+4*v(vt2)+2*v(vt1)+v(vt0)
bprogram program 0 v=8*v(vp3)+4*v(vp2)+2*v(vp1)+v(vp0)

.control
set num_threads=1
option noinit
tran 20p 1.6u
meas tran bias_end when v(vbias)=0.5 fall=1
meas tran hold_release when v(vhold)=0.5 fall=1
meas tran pfd_release when v(vpfd)=0.5 fall=1
meas tran tune_preset find v(tune) at=600n
meas tran tune_up find v(tune) at=1000n
meas tran tune_down find v(tune) at=1590n
meas tran program_mean avg v(program) from=700n to=1600n
let pfd_lag_ns = (pfd_release - hold_release) * 1e9
let n_mean = program_mean + 16
echo "cosim_smoke: bias_rst released at $&bias_end s"
echo "cosim_smoke: pfd_rst released $&pfd_lag_ns ns after div_hold"
echo "cosim_smoke: tune $&tune_preset at preset, $&tune_up after s = +1, $&tune_down after s = -1"
echo "cosim_smoke: mean modulus $&n_mean for N = 28.8"
.endc

.end
