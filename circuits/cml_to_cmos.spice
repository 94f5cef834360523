* Current-mode to CMOS level shifter on vdd
.subckt cml_to_cmos in_p in_n out vdd vss

* bias
XRB vdd nb vss rppd w=0.5u l=45u $ about 23 kohm, 30 uA reference; with 25 uA the first div_clk edge after a hold came a cycle late at slow
XMBN nb nb vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 30 uA diode

* source followers, one Vgs down
XMFp vdd in_p fp vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ wide for a small Vgs, the pair tail keeps 0.2 V at -40 C
XMSp fp nb vss vss sg13_lv_nmos w=1u l=0.5u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 mirror, 60 uA follower sink
cw_fp fp vss 3f
XMFn vdd in_n fn vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ wide for a small Vgs, the pair tail keeps 0.2 V at -40 C
XMSn fn nb vss vss sg13_lv_nmos w=1u l=0.5u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 mirror, 60 uA follower sink
cw_fn fn vss 3f

* NMOS pair into PMOS diodes
XMT cs nb vss vss sg13_lv_nmos w=1u l=0.5u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 4:1 mirror, 120 uA tail
XMIP dp fp cs vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ wide for a small Vgs, switches fully with 0.4 V
XMIN dn fn cs vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ wide for a small Vgs, switches fully with 0.4 V
XMDP dp dp vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode load, low impedance keeps the pole high
XMDN dn dn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ diode load, low impedance keeps the pole high
cw_cs cs vss 3f
cw_dp dp vss 3f
cw_dn dn vss 3f

* mirrors to a rail-to-rail node
XMUP o1 dp vdd vdd sg13_lv_pmos w=2u l=0.13u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 of the in_p side current pulls o1 up
XMUN k dn vdd vdd sg13_lv_pmos w=2u l=0.13u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2:1 of the in_n side current into the NMOS diode
XMK k k vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ diode, 240 uA peak
XMDOWN o1 k vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls o1 down with the in_n side current
cw_k k vss 2f
cw_o1 o1 vss 2f

* output inverter, so out is high while in_n is above in_p
XMPO out o1 vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ twice the NMOS width for balanced edges
XMNO out o1 vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives a CMOS cell clock, about 25 fF
cw_out out vss 5f

.ends cml_to_cmos
