* TDC comparator strobe buffer, its own branch of ref_clk
.subckt tdc_strobe clk strobe vdd vss
Xip mid clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ about 4 fF on ref_clk
Xin mid clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ first stage
Xop strobe mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u $ seven comparator clock inputs and their wiring, about 60 fF
Xon strobe mid vss vss sg13_lv_nmos w=4u l=0.13u ng=4 m=1 as=1.06p ad=0.76p ps=8.12u pd=5.52u $ output stage
cw_mid mid vss 2f
cw_strobe strobe vss 15f
.ends tdc_strobe
