* TDC feedback DAC, seven 2 uA NRZ current-steering units
.subckt tdc_dac q6 q5 q4 q3 q2 q1 q0 out_p out_n ibias vdd vss

* bias mirror, 2 uA units
Xbd ibias ibias vss vss sg13_lv_nmos w=25u l=2u ng=25 m=1 as=4.9p ad=4.9p ps=35.8u pd=35.8u $ diode, 25 units of 2 uA, about 0.45 V

* unit 6
Xsrc6 t6 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2 uA, same unit as the diode, long channel for matching
Xip6 qb6 q6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ local complement
Xin6 qb6 q6 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ local complement
Xsn6 out_n q6 t6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ steers to out_n when q6 is high
Xsp6 out_p qb6 t6 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ steers to out_p when q6 is low

* unit 5
Xsrc5 t5 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2 uA, same unit as the diode, long channel for matching
Xip5 qb5 q5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ local complement
Xin5 qb5 q5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ local complement
Xsn5 out_n q5 t5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ steers to out_n when q5 is high
Xsp5 out_p qb5 t5 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ steers to out_p when q5 is low

* unit 4
Xsrc4 t4 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2 uA, same unit as the diode, long channel for matching
Xip4 qb4 q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ local complement
Xin4 qb4 q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ local complement
Xsn4 out_n q4 t4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ steers to out_n when q4 is high
Xsp4 out_p qb4 t4 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ steers to out_p when q4 is low

* unit 3
Xsrc3 t3 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2 uA, same unit as the diode, long channel for matching
Xip3 qb3 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ local complement
Xin3 qb3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ local complement
Xsn3 out_n q3 t3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ steers to out_n when q3 is high
Xsp3 out_p qb3 t3 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ steers to out_p when q3 is low

* unit 2
Xsrc2 t2 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2 uA, same unit as the diode, long channel for matching
Xip2 qb2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ local complement
Xin2 qb2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ local complement
Xsn2 out_n q2 t2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ steers to out_n when q2 is high
Xsp2 out_p qb2 t2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ steers to out_p when q2 is low

* unit 1
Xsrc1 t1 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2 uA, same unit as the diode, long channel for matching
Xip1 qb1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ local complement
Xin1 qb1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ local complement
Xsn1 out_n q1 t1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ steers to out_n when q1 is high
Xsp1 out_p qb1 t1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ steers to out_p when q1 is low

* unit 0
Xsrc0 t0 ibias vss vss sg13_lv_nmos w=1u l=2u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 2 uA, same unit as the diode, long channel for matching
Xip0 qb0 q0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ local complement
Xin0 qb0 q0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ local complement
Xsn0 out_n q0 t0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ steers to out_n when q0 is high
Xsp0 out_p qb0 t0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ steers to out_p when q0 is low

* wiring
cw_outp out_p vss 10f
cw_outn out_n vss 10f
.ends tdc_dac
