* vco_bank: 5-bit switched MIM bank and four-unit staggered MOS varactor
.subckt vco_bank tank_p tank_n band4 band3 band2 band1 band0 vtune vbias3 vbias2 vbias1 vbias0 vdd vss

* switched bank
* The switch gates sit at vdd and each bit sets its source and drain level, so band bit high opens
* the switch and removes capacitance. Band 31 is therefore the fastest band.

* bit 4
xcbank_p4 tank_p sw_p4 cap_cmim w=19.68u l=19.68u  ; 581 fF, binary weight 16
xcbank_n4 tank_n sw_n4 cap_cmim w=19.68u l=19.68u  ; n side
xswitch4 sw_p4 vdd sw_n4 vss sg13_lv_nmos w=200u l=0.13u ng=100 as=38.6p ad=38p ps=242.6u pd=238u rfmode=1  ; on-state Q about 45 against its MIM, 2 um fingers, width scales with the bit
xrfeed_p4 sw_p4 band4 vss rhigh w=0.5u l=20u  ; 65 kohm, high against the open switch reactance
xrfeed_n4 sw_n4 band4 vss rhigh w=0.5u l=20u  ; n side

* bit 3
xcbank_p3 tank_p sw_p3 cap_cmim w=13.92u l=13.92u  ; 290 fF, binary weight 8
xcbank_n3 tank_n sw_n3 cap_cmim w=13.92u l=13.92u  ; n side
xswitch3 sw_p3 vdd sw_n3 vss sg13_lv_nmos w=100u l=0.13u ng=50 as=19.6p ad=19p ps=123.6u pd=119u rfmode=1  ; half of bit 4 for the same Q
xrfeed_p3 sw_p3 band3 vss rhigh w=0.5u l=20u  ; as bit 4
xrfeed_n3 sw_n3 band3 vss rhigh w=0.5u l=20u  ; as bit 4

* bit 2
xcbank_p2 tank_p sw_p2 cap_cmim w=9.84u l=9.84u  ; 145 fF, binary weight 4
xcbank_n2 tank_n sw_n2 cap_cmim w=9.84u l=9.84u  ; n side
xswitch2 sw_p2 vdd sw_n2 vss sg13_lv_nmos w=50u l=0.13u ng=25 as=9.8p ad=9.8p ps=61.8u pd=61.8u rfmode=1  ; a quarter of bit 4 for the same Q
xrfeed_p2 sw_p2 band2 vss rhigh w=0.5u l=20u  ; as bit 4
xrfeed_n2 sw_n2 band2 vss rhigh w=0.5u l=20u  ; as bit 4

* bit 1
xcbank_p1 tank_p sw_p1 cap_cmim w=6.96u l=6.96u  ; 73 fF, binary weight 2
xcbank_n1 tank_n sw_n1 cap_cmim w=6.96u l=6.96u  ; n side
xswitch1 sw_p1 vdd sw_n1 vss sg13_lv_nmos w=25u l=0.13u ng=12 as=5.375p ad=4.75p ps=34.33u pd=29.56u rfmode=1  ; an eighth of bit 4 for the same Q
xrfeed_p1 sw_p1 band1 vss rhigh w=0.5u l=20u  ; as bit 4
xrfeed_n1 sw_n1 band1 vss rhigh w=0.5u l=20u  ; as bit 4

* bit 0
xcbank_p0 tank_p sw_p0 cap_cmim w=4.92u l=4.92u  ; 36 fF, binary weight 1
xcbank_n0 tank_n sw_n0 cap_cmim w=4.92u l=4.92u  ; n side
xswitch0 sw_p0 vdd sw_n0 vss sg13_lv_nmos w=12.5u l=0.13u ng=6 as=3p ad=2.375p ps=19.55u pd=14.78u rfmode=1  ; a sixteenth of bit 4 for the same Q
xrfeed_p0 sw_p0 band0 vss rhigh w=0.5u l=20u  ; as bit 4
xrfeed_n0 sw_n0 band0 vss rhigh w=0.5u l=20u  ; as bit 4

* varactor units
* Gates sit at vbias_k (0.325, 0.445, 0.685 and 0.845 of vdd) and source-drain at vtune, so each unit
* turns on as vtune falls below vbias_k less a threshold. The top bias plus the gate swing stays
* near 1.3 V at the lowest vtune, which is why vtune spans only 0.035 to 0.41 vdd.

* unit 3
xcvar_p3 tank_p gate_p3 cap_cmim w=29.60u l=29.60u  ; 1314 fF, about 5x the varactor so most of its swing reaches the gate
xcvar_n3 tank_n gate_n3 cap_cmim w=29.60u l=29.60u  ; n side
xvar_p3 vtune gate_p3 vtune vss sg13_lv_nmos w=52u l=0.25u ng=52 as=10.18p ad=9.88p ps=74.36u pd=71.76u rfmode=1  ; outer units larger to hold the slope at the ends
xvar_n3 vtune gate_n3 vtune vss sg13_lv_nmos w=52u l=0.25u ng=52 as=10.18p ad=9.88p ps=74.36u pd=71.76u rfmode=1  ; n side
xrgate_p3 gate_p3 vbias3 vss rhigh w=0.5u l=7.35u  ; 24 kohm, under 2% Q loss for all four units, bias time constant 37 ns
xrgate_n3 gate_n3 vbias3 vss rhigh w=0.5u l=7.35u  ; n side

* unit 2
xcvar_p2 tank_p gate_p2 cap_cmim w=25.70u l=25.70u  ; 991 fF, about 5x the varactor so most of its swing reaches the gate
xcvar_n2 tank_n gate_n2 cap_cmim w=25.70u l=25.70u  ; n side
xvar_p2 vtune gate_p2 vtune vss sg13_lv_nmos w=40u l=0.25u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u rfmode=1  ; 1 um fingers for gate resistance
xvar_n2 vtune gate_n2 vtune vss sg13_lv_nmos w=40u l=0.25u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u rfmode=1  ; n side
xrgate_p2 gate_p2 vbias2 vss rhigh w=0.5u l=7.35u  ; 24 kohm, under 2% Q loss for all four units, bias time constant 28 ns
xrgate_n2 gate_n2 vbias2 vss rhigh w=0.5u l=7.35u  ; n side

* unit 1
xcvar_p1 tank_p gate_p1 cap_cmim w=24.10u l=24.10u  ; 871 fF, about 5x the varactor so most of its swing reaches the gate
xcvar_n1 tank_n gate_n1 cap_cmim w=24.10u l=24.10u  ; n side
xvar_p1 vtune gate_p1 vtune vss sg13_lv_nmos w=35u l=0.25u ng=35 as=6.8p ad=6.8p ps=49.6u pd=49.6u rfmode=1  ; 1 um fingers for gate resistance
xvar_n1 vtune gate_n1 vtune vss sg13_lv_nmos w=35u l=0.25u ng=35 as=6.8p ad=6.8p ps=49.6u pd=49.6u rfmode=1  ; n side
xrgate_p1 gate_p1 vbias1 vss rhigh w=0.5u l=7.35u  ; 24 kohm, under 2% Q loss for all four units, bias time constant 24 ns
xrgate_n1 gate_n1 vbias1 vss rhigh w=0.5u l=7.35u  ; n side

* unit 0
xcvar_p0 tank_p gate_p0 cap_cmim w=29.00u l=29.00u  ; 1262 fF, about 5x the varactor so most of its swing reaches the gate
xcvar_n0 tank_n gate_n0 cap_cmim w=29.00u l=29.00u  ; n side
xvar_p0 vtune gate_p0 vtune vss sg13_lv_nmos w=50u l=0.25u ng=50 as=9.8p ad=9.5p ps=71.6u pd=69u rfmode=1  ; outer units larger to hold the slope at the ends
xvar_n0 vtune gate_n0 vtune vss sg13_lv_nmos w=50u l=0.25u ng=50 as=9.8p ad=9.5p ps=71.6u pd=69u rfmode=1  ; n side
xrgate_p0 gate_p0 vbias0 vss rhigh w=0.5u l=7.35u  ; 24 kohm, under 2% Q loss for all four units, bias time constant 33 ns
xrgate_n0 gate_n0 vbias0 vss rhigh w=0.5u l=7.35u  ; n side

* fixed padding, 1.3 pF across the tank
xcfixed tank_p tank_n cap_cmim w=29.40u l=29.40u  ; sets the top of the span, band 31 at 3.96 GHz (tt)

* wiring
cw_tank_p tank_p vss 15f  ; route estimate
cw_tank_n tank_n vss 15f  ; route estimate
cw_vtune vtune vss 10f  ; route from the DAC
.ends vco_bank
