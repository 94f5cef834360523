* SCARLO regulator on its own loads: loop gain, supply rejection and dropout
.include ../circuits/regulator.spice
.include ../circuits/bias.spice
.include ../circuits/coil.spice
.include ../circuits/vco_core.spice
.include ../circuits/vco_bank.spice
.include ../circuits/tune_dac.spice
.include ../circuits/div23_cml.spice
.include ../circuits/cmos_to_cml.spice
.include ../circuits/cml_to_cmos.spice
.include ../circuits/div23_cmos.spice
.include ../circuits/output_buffer.spice
.include $ROOT/circuits/vco.spice
.include $ROOT/circuits/divider.spice

* supplies
vin vdd18 0 dc {vdd18} ac 0
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdd 0.5

* logic outputs through 1 kohm: band 16, code 512, modulus 29, divider held, bias_rst low
* The divider is held because its CML latches take their clocks through coupling capacitors: at DC,
* running, both clock switches sit half on and every latch rests at its metastable point, where the
* operating point failed at some corners. Held, each latch stores a set level with its whole tail on.
vhigh high_source 0 {vdd}
rhigh_band4 high_source band4 1k
rhigh_tune9 high_source tune9 1k
rhigh_p3 high_source p3 1k
rhigh_p2 high_source p2 1k
rhigh_p0 high_source p0 1k
rhigh_hold high_source div_hold 1k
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
rlow_rst bias_rst 0 1k

xbias vdd 0 bias_rst vref ibias_reg ibias_vco ibias_cml1 ibias_cml2 ibias_buf ibias_int ibias_dac
+ vbias3 vbias2 vbias1 vbias0 bias

* regulator, opened between its feedback tap and the amplifier input
* The regulator cell is only this inner level with fb_tap joined to fb, so the bench runs the same
* circuit. vprobe and iprobe are Tian's two injections and carry no signal outside the loop-gain runs.
xregulator vdd18 vreg vref vreg_ok ibias_reg fb_tap fb 0 regulator_loop
vprobe fb fb_tap dc 0 ac 0
iprobe 0 fb_tap dc 0 ac 0

* vreg_ok into a logic input
xok ok_drain vreg_ok 0 0 sg13_hv_nmos w=2u l=0.45u
vok ok_drain 0 0

* loads: oscillator, CML cells with their level shifters, output buffer
* The blocks sit at their DC operating point, with the oscillator and CML latches not switching. Each
* draws its current through a current-source tail, so its mean current and its conductance from vreg
* are those of the running block to first order, and the AC runs stay short. The output buffer is the
* largest difference: 3.7 mA here at tt against 4.1 mA while switching on its own bench. vmeter reads
* the load current and is a short for every analysis.
vmeter vreg vreg_load 0
cw_route vreg_load 0 100f
xvco tune9 tune8 tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 band4 band3 band2 band1 band0
+ vbias3 vbias2 vbias1 vbias0 oscillator_p oscillator_n vtune ibias_vco vreg_load vdd 0 vco
xdivider oscillator_p oscillator_n p3 p2 p1 p0 div_hold div_clk ibias_cml1 ibias_cml2 vreg_load vdd 0 divider
xbuffer oscillator_p oscillator_n out_p out_n ibias_buf vreg_load 0 output_buffer
cload_p out_p 0 150f
cload_n out_n 0 150f
cdiv div_clk 0 10f

* Test load: it draws what makes up 20 mA with the blocks, or feeds the blocks' whole current, and is
* open otherwise. It is an ideal source because a mirror sink's operating point failed at the slow corner.
isink vreg_load 0 dc 0

* TDC bias inputs as mirror diodes
xdint ibias_int ibias_int 0 0 sg13_lv_nmos w=10u l=1u ng=2
xddac ibias_dac ibias_dac 0 0 sg13_lv_nmos w=10u l=1u ng=2

* From nothing, gmin and source stepping and the transient operating point all fail at fast (they stop
* at the bias core's diode), so there every node starts from the deck's own fast solution.
.if (vdd > 1.23)
.include $ROOT/benches/regulator_fast.nodeset
.endif

.option method=trap
.control
set num_threads=1

* Every analysis after the first starts from a reset circuit. Operating points solved after other
* analyses failed at random corners where the same circuit solved from a fresh start.

* operating point
op
let vreg_v = v(vreg)
let vref_v = v(vref)
let iload_ma = 1e3 * i(vmeter)
let iq_ma = -1e3 * i(vin) - iload_ma
let vreg_ok_v = v(vreg_ok)
let vtop = v(vdd18)
set vtop = "$&vtop"
set vreg_top = "$&vreg_v"
let sink = 20e-3 - i(vmeter)
set sink = "$&sink"
let source = -i(vmeter)
set source = "$&source"
echo "vreg_v = $&vreg_v"
echo "vref_v = $&vref_v"
echo "iload_ma = $&iload_ma"
echo "iq_ma = $&iq_ma"
echo "vreg_ok_v = $&vreg_ok_v"

* The same analyses run at the blocks' own load, with the sink making up 20 mA, and with the sink
* feeding the blocks' whole current (no load on the regulator beyond its own bleed).
foreach case 0 1 2
  set load = 0
  set tag = ""
  if $case eq 1
    set load = $sink
    set tag = "_full"
  end
  if $case eq 2
    set load = $source
    set tag = "_zero"
  end
  if $case gt 0
    reset
    alter @isink[dc] = $load
    op
    let iload_ma = 1e3 * i(vmeter)
    let vreg_load_v = v(vreg)
    let vreg_ok_load_v = v(vreg_ok)
    set vreg_top = "$&vreg_load_v"
    echo "iload_ma$tag = $&iload_ma"
    echo "vreg_v$tag = $&vreg_load_v"
    echo "vreg_ok_v$tag = $&vreg_ok_load_v"
  end

  * dropout
  * The sweep runs upwards, from dropout to the supply's own level, and reads the crossing nearest the
  * top. Downwards, its first point failed at fast (gmin and source stepping and the transient operating
  * point), although the operating point at the same supply solved from the node guesses.
  * A failed sweep leaves vin_drop at its old value, so the figure is printed only for a crossing
  * inside the sweep.
  reset
  alter @isink[dc] = $load
  let vin_drop = 0
  dc vin 1.45 $vtop 4m
  let vlim = 0.99 * $vreg_top
  set vlim = "$&vlim"
  meas dc vin_drop when v(vreg)=$vlim rise=last
  if vin_drop > 1.45
    let dropout_mv = 1e3 * (vin_drop - vlim)
    set dropout_line = "dropout_mv$tag = $&dropout_mv"
  else
    set dropout_line = "dropout$tag not measured: the dc sweep failed"
  end

  * supply rejection at 1 MHz
  reset
  alter @isink[dc] = $load
  alter @vin[acmag] = 1
  ac lin 1 1meg 1meg
  let psrr_1mhz_db = -db(v(vreg))
  set psrr_1mhz_db = "$&psrr_1mhz_db"

  * loop gain, Tian's method: voltage injection, then current injection
  reset
  alter @isink[dc] = $load
  alter @vprobe[acmag] = 1
  ac dec 20 10 1g
  let tv = -v(fb_tap) / v(fb)
  set voltage_plot = $curplot
  reset
  alter @isink[dc] = $load
  alter @iprobe[acmag] = 1
  ac dec 20 10 1g
  let inward = -i(vprobe)
  let ti = (1 - inward) / inward
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  meas ac unity_gain_hz when loop_db=0 fall=1
  meas ac phase_at_unity find loop_deg at=unity_gain_hz
  let dc_loop_gain_db = loop_db[0]
  let unity_gain_mhz = 1e-6 * unity_gain_hz
  let phase_margin_deg = 180 + phase_at_unity

  echo "$dropout_line"
  echo "psrr_1mhz_db$tag = $psrr_1mhz_db"
  echo "dc_loop_gain_db$tag = $&dc_loop_gain_db"
  echo "unity_gain_mhz$tag = $&unity_gain_mhz"
  echo "phase_margin_deg$tag = $&phase_margin_deg"
end
.endc
.end
