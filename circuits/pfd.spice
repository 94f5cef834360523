* Tri-state phase-frequency detector with delayed reset
.subckt pfd ref div rst up dn vdd vss

* reference side
Xrinvp refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clock inverter, 2x PMOS for equal edges
Xrinvn refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum NMOS
Xrxp1 rx1 refb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR x, series PMOS doubled
Xrxp2 rx rm rx1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR x, series PMOS doubled
Xrxn1 rx refb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR x pull-down
Xrxn2 rx rm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR x pull-down
Xrmp1 rm1 reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR m, series PMOS doubled
Xrmp2 rm rx rm1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR m, series PMOS doubled
Xrmn1 rm reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR m pull-down
Xrmn2 rm rx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR m pull-down
Xryp1 ry1 rq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ AOI21 feedback PMOS in series with the clock pair
Xryp2 ry ref ry1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ AOI21 clock PMOS
Xryp3 ry rm ry1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ AOI21 master PMOS
Xryn1 ry2 ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ AOI21 series pair doubled, sets the set delay
Xryn2 ry rm ry2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ AOI21 series pair doubled
Xryn3 ry rq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ AOI21 hold pull-down
Xrqp1 rq1 reset vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ NOR q, series PMOS tripled so q settles before reset
Xrqp2 rq ry rq1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ NOR q, series PMOS tripled
Xrqn1 rq reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NOR q reset pull-down doubled for a short overlap
Xrqn2 rq ry vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR q pull-down
Xrb1p rqb rq vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ output buffer first stage, fanout about 3
Xrb1n rqb rq vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ output buffer first stage
Xrb2p up rqb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ drives the 320 uA steering pair, about 40 fF
Xrb2n up rqb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 ad=0.34p as=0.68p pd=0.68u ps=3.36u $ drives the 320 uA steering pair

* divider side
Xdinvp divb div vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clock inverter, 2x PMOS for equal edges
Xdinvn divb div vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum NMOS
Xdxp1 dx1 divb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR x, series PMOS doubled
Xdxp2 dx dm dx1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR x, series PMOS doubled
Xdxn1 dx divb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR x pull-down
Xdxn2 dx dm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR x pull-down
Xdmp1 dm1 reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR m, series PMOS doubled
Xdmp2 dm dx dm1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR m, series PMOS doubled
Xdmn1 dm reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR m pull-down
Xdmn2 dm dx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR m pull-down
Xdyp1 dy1 dq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ AOI21 feedback PMOS in series with the clock pair
Xdyp2 dy div dy1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ AOI21 clock PMOS
Xdyp3 dy dm dy1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ AOI21 master PMOS
Xdyn1 dy2 div vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ AOI21 series pair doubled, sets the set delay
Xdyn2 dy dm dy2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ AOI21 series pair doubled
Xdyn3 dy dq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ AOI21 hold pull-down
Xdqp1 dq1 reset vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ NOR q, series PMOS tripled so q settles before reset
Xdqp2 dq dy dq1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ NOR q, series PMOS tripled
Xdqn1 dq reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NOR q reset pull-down doubled for a short overlap
Xdqn2 dq dy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR q pull-down
Xdb1p dqb dq vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ output buffer first stage, fanout about 3
Xdb1n dqb dq vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ output buffer first stage
Xdb2p dn dqb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 ad=0.68p as=1.36p pd=0.68u ps=5.36u $ drives the 320 uA steering pair, about 40 fF
Xdb2n dn dqb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 ad=0.34p as=0.68p pd=0.68u ps=3.36u $ drives the 320 uA steering pair

* coincidence detect
* Two stacks with the inputs in swapped order keep both sides' loads and delays equal
Xanp1 both rq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up
Xanp2 both dq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up
Xann1 both rq an1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NAND stack one, upper
Xann2 an1 dq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NAND stack one, lower
Xann3 both dq an2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NAND stack two, upper
Xann4 an2 rq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NAND stack two, lower

* reset delay
Xd1p del1 both vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay stage
Xd1n del1 both vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ delay stage
Xd2p del2 del1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ delay stage, drives the reset NAND
Xd2n del2 del1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay stage

* external clear
Xxip rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ rst inverter
Xxin rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ rst inverter
Xrsp1 reset del2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1 ad=0.51p as=1.02p pd=0.68u ps=4.36u $ reset NAND, drives eight NOR gates, about 20 fF
Xrsp2 reset rstb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 m=1 ad=0.51p as=1.02p pd=0.68u ps=4.36u $ reset NAND
Xrsn1 reset del2 rs1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ reset NAND series pair
Xrsn2 rs1 rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ reset NAND series pair

* wiring
cw_up up vss 5f
cw_dn dn vss 5f
cw_reset reset vss 3f
.ends pfd
