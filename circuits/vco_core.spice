* vco_core: cross-coupled HBT pair with capacitively coupled bases and emitter followers
.subckt vco_core tank_p tank_n out_p out_n ibias vreg vss

* current mirror
xmdiode ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 50 uA at about 0.48 V, long channel for matching
xmtail tail ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=80 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 80 units, 4 mA tail
xmsink_p out_p ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=10 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; 10 units, 0.5 mA follower bias
xmsink_n out_n ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=2 m=10 as=1.36p ad=0.76p ps=9.36u pd=4.76u  ; as the p side

* base bias
* The bases sit 0.25 V below the collectors, so the pair stays out of saturation at full swing.
xrtop vreg base_bias vss rppd w=1u l=15u  ; 3.9 kohm over 19.3 kohm, 1.23 V at tt
xrbottom base_bias vss vss rppd w=1u l=75u  ; 19.3 kohm, lower leg
xcbias base_bias vss cap_cmim w=26u l=26u  ; 1 pF decoupling
xrbase_p base_bias base_p vss rppd w=1u l=15u  ; 3.9 kohm, 10 mV drop at the base current (tt)
xrbase_n base_bias base_n vss rppd w=1u l=15u  ; as the p side

* cross-coupled pair
xq_p tank_p base_p tail vss npn13G2 Nx=4  ; Nx = 4 for 2 mA a side
xq_n tank_n base_n tail vss npn13G2 Nx=4  ; as the p side
xcc_p tank_n base_p cap_cmim w=16u l=16u  ; 0.38 pF against about 0.1 pF of base input
xcc_n tank_p base_n cap_cmim w=16u l=16u  ; as the p side

* emitter followers
xqf_p vreg tank_p out_p vss npn13G2 Nx=2  ; 0.5 mA, small load on the tank
xqf_n vreg tank_n out_n vss npn13G2 Nx=2  ; as the p side

* wiring
cw_tail tail vss 10f  ; route estimate
cw_base_p base_p vss 5f  ; route estimate
cw_base_n base_n vss 5f  ; route estimate
cw_out_p out_p vss 10f  ; route to the divider and buffer
cw_out_n out_n vss 10f  ; route to the divider and buffer
.ends vco_core
