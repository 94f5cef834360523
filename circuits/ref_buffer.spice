* Reference clock buffer, two inverters
.subckt ref_buffer ref_in ref_clk vdd vss
Xip mid ref_in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ first stage, small load on the 50 ohm source
Xin mid ref_in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ first stage
Xop ref_clk mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ about 90 fF, edges close to div_clk's so that the PFD inputs match
Xon ref_clk mid vss vss sg13_lv_nmos w=4u l=0.13u ng=4 m=1 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ output stage
cw_mid mid vss 3f
cw_clk ref_clk vss 20f
.ends ref_buffer
