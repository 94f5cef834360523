* Divider chain, modulus 16 + 8 p3 + 4 p2 + 2 p1 + p0
.subckt divider clk_p clk_n p3 p2 p1 p0 hold div_clk ibias1 ibias2 vreg vdd vss

* current-mode cells on vreg
xcell1 clk_p clk_n f2_p f2_n m2_p m2_n m1_p m1_n p0_cml ibias1 vreg vss div23_cml
xcell2 f2_p f2_n f3_p f3_n m3_p m3_n m2_p m2_n p1_cml ibias2 vreg vss div23_cml

* level shifters
xshift_p0 p0 p0_cml p0_cmln vreg vss cmos_to_cml
xshift_p1 p1 p1_cml p1_cmln vreg vss cmos_to_cml
xshift_m3 m3 m3_p m3_n vreg vss cmos_to_cml
xshift_f3 f3_n f3_p f3 vdd vss cml_to_cmos

* div_clk rises when the mod_out of cell 2 falls
xshift_clk m2_p m2_n div_clk vdd vss cml_to_cmos

* CMOS cells on vdd
xcell3 f3 f4 m4 m3 p2 hold vdd vss div23_cmos
xcell4 f4 f5 vdd m4 p3 hold vdd vss div23_cmos

.ends divider
