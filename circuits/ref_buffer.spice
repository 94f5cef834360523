* Reference clock buffer, two inverters
.subckt ref_buffer ref_in ref_clk vdd vss
Xip mid ref_in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ first stage, small load on the 50 ohm source
Xin mid ref_in vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 ad=0.34p as=0.68p pd=0.68u ps=3.36u $ first stage
Xop ref_clk mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1 ad=1.36p as=2.04p pd=1.36u ps=5.04u $ about 90 fF, edges close to div_clk's so that the PFD inputs match
Xon ref_clk mid vss vss sg13_lv_nmos w=4u l=0.13u ng=4 m=1 ad=0.68p as=1.02p pd=1.36u ps=3.02u $ output stage
cw_mid mid vss 3f
cw_clk ref_clk vss 20f
.ends ref_buffer
