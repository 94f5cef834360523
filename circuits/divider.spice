* Divider chain, modulus 16 + 8 p3 + 4 p2 + 2 p1 + p0
.subckt divider clk_p clk_n p3 p2 p1 p0 hold div_clk ibias1 ibias2 vreg vdd vss

* current-mode cells on vreg
* While held, cell 1 stores q = 1, mod_out = 1 and s = p0, so cell 2's clock rests high, and cell 2
* stores q = p1 with mod_out and s cleared. Released together with cells 3 and 4, which store q = p,
* the chain gives its first div_clk edge one modulus after the release.
xcell1 clk_p clk_n f2_p f2_n m2_p m2_n m1_p m1_n p0_cml hold vss vdd vdd q0 ibias1 vreg vdd vss div23_cml
xcell2 f2_p f2_n f3_p f3_n m3_p m3_n m2_p m2_n p1_cml hold hold q1 vss vss ibias2 vreg vdd vss div23_cml

* level shifters
xshift_p0 q0 p0_cml p0_cmln vreg vss cmos_to_cml
xshift_p1 q1 p1_cml p1_cmln vreg vss cmos_to_cml
xshift_m3 m3 m3_p m3_n vreg vss cmos_to_cml
xshift_f3 f3_n f3_p f3 vdd vss cml_to_cmos

* div_clk rises with the mod_out of cell 2, two oscillator cycles before it falls, which puts the
* first edge after a hold release at the programmed modulus
xshift_clk m2_n m2_p div_clk vdd vss cml_to_cmos

* CMOS cells on vdd
xcell3 f3 f4 m4 m3 q2 hold vdd vss div23_cmos
xcell4 f4 f5 vdd m4 q3 hold vdd vss div23_cmos

* program bits, passed while f5 is low or the chain is held, so that they never change inside the
* cells' reading windows around a div_clk edge
xprogram p3 p2 p1 p0 f5 hold q3 q2 q1 q0 vdd vss div_program_latch

.ends divider
