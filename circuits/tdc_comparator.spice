* TDC StrongARM comparator with threshold inputs and SR latch
.subckt tdc_comparator in_p in_n ref_p ref_n clk q vdd vss

* strobe on the falling clock edge
Xcip clkb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ clock inverter, drives about 12 fF of tail and precharge gates
Xcin clkb clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clock inverter

* StrongARM core
* The left side carries in_p and ref_n, so it wins when (in_p - in_n) exceeds (ref_p - ref_n)
Xtail tail clkb vss vss sg13_lv_nmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ evaluation tail
Xina dl in_p tail vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ input pair, about 3 fF a gate on the integrator
Xrfa dl ref_n tail vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ threshold pair, equal to the input pair
Xinb dr in_n tail vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ input pair
Xrfb dr ref_p tail vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ threshold pair
Xnl ol or dl vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cross-coupled NMOS
Xnr or ol dr vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cross-coupled NMOS
Xpl ol or vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cross-coupled PMOS
Xpr or ol vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ cross-coupled PMOS
Xppl ol clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ output precharge
Xppr or clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ output precharge
Xpdl dl clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ internal node precharge
Xpdr dr clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ internal node precharge

* SR latch
Xsap1 qi ol vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up
Xsap2 qi qbi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up
Xsan1 qi ol sa1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND stack
Xsan2 sa1 qbi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND stack
Xsbp1 qbi or vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up
Xsbp2 qbi qi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up
Xsbn1 qbi or sb1 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND stack
Xsbn2 sb1 qi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND stack

* output
Xop q qbi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives one DAC unit and the logic input, about 15 fF
Xon q qbi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ output inverter
Xdp qd qi vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ dummy inverter, balances the latch load
Xdn qd qi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ dummy inverter

* wiring
cw_q q vss 5f
cw_clk clk vss 3f
.ends tdc_comparator
