* vco: coil, core, bank and tuning DAC
.subckt vco tune9 tune8 tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 band4 band3 band2 band1 band0
+ vbias3 vbias2 vbias1 vbias0 out_p out_n vtune ibias vreg vdd vss
xcoil tank_p tank_n vreg vss coil
xcore tank_p tank_n out_p out_n ibias vreg vss vco_core
xbank tank_p tank_n band4 band3 band2 band1 band0 vtune vbias3 vbias2 vbias1 vbias0 vdd vss vco_bank
xdac tune9 tune8 tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 vtune vdd vss tune_dac
.ends vco
