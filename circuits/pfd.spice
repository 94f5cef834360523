* Tri-state phase-frequency detector with matched input buffers
.subckt pfd ref div rst up dn vdd vss

* input buffers, one on each side, same sizes and loads
* ref_clk and div reach the PFD with different edges (about 70 and 130 ps 20-80% at tt), and a slow
* edge delays an ordinary buffer. The first stage is NMOS-heavy and trips near a third of vdd, so a
* slower edge trips it earlier, and the second stage is kept small so that refs and divs still fall
* fast on a slow input. Do not lengthen the first stage's PMOS: at slow it then takes about 3 ns to
* restore refs after a falling edge, and a short low phase of div is missed.
Xrip1 refs ref vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ minimum PMOS, only resets between rising edges
Xrin1 refs ref vss vss sg13_lv_nmos w=7.5u l=0.13u ng=2 m=1 as=2.55p ad=1.425p ps=16.36u pd=8.26u $ fast pull-down on the rising edge, about 10 fF on the pin
Xrip2 refi refs vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small, keeps the load on refs low
Xrin2 refi refs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ second stage
Xdip1 divs div vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ same as the reference side
Xdin1 divs div vss vss sg13_lv_nmos w=7.5u l=0.13u ng=2 m=1 as=2.55p ad=1.425p ps=16.36u pd=8.26u $ same as the reference side
Xdip2 divi divs vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ same as the reference side
Xdin2 divi divs vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ same as the reference side

* reference side
Xrinvp refb refi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clock inverter, 2x PMOS for equal edges
Xrinvn refb refi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum NMOS
Xrxp1 rx1 refb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR x, series PMOS doubled
Xrxp2 rx rm rx1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR x, series PMOS doubled
Xrxn1 rx refb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR x pull-down
Xrxn2 rx rm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR x pull-down
Xrmp1 rm1 reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR m, series PMOS doubled
Xrmp2 rm rx rm1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR m, series PMOS doubled
Xrmn1 rm reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR m pull-down
Xrmn2 rm rx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR m pull-down
Xryp1 ry1 rq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ AOI21 feedback PMOS in series with the clock pair
Xryp2 ry refi ry1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ AOI21 clock PMOS
Xryp3 ry rm ry1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ AOI21 master PMOS
Xryn1 ry2 refi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ AOI21 series pair doubled, sets the set delay
Xryn2 ry rm ry2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ AOI21 series pair doubled
Xryn3 ry rq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ AOI21 hold pull-down
Xrqp1 rq1 reset vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ NOR q, series PMOS tripled so q settles before reset
Xrqp2 rq ry rq1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ NOR q, series PMOS tripled
Xrqn1 rq reset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR q reset pull-down, four times minimum for a short overlap
Xrqn2 rq ry vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR q pull-down
Xrb1p rqb rq vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ output buffer first stage, fanout about 3
Xrb1n rqb rq vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ output buffer first stage
Xrb2p up rqb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives the 320 uA steering pair, about 40 fF
Xrb2n up rqb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ drives the 320 uA steering pair

* divider side
Xdinvp divb divi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clock inverter, 2x PMOS for equal edges
Xdinvn divb divi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum NMOS
Xdxp1 dx1 divb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR x, series PMOS doubled
Xdxp2 dx dm dx1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR x, series PMOS doubled
Xdxn1 dx divb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR x pull-down
Xdxn2 dx dm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR x pull-down
Xdmp1 dm1 reset vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR m, series PMOS doubled
Xdmp2 dm dx dm1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR m, series PMOS doubled
Xdmn1 dm reset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR m pull-down
Xdmn2 dm dx vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR m pull-down
Xdyp1 dy1 dq vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ AOI21 feedback PMOS in series with the clock pair
Xdyp2 dy divi dy1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ AOI21 clock PMOS
Xdyp3 dy dm dy1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ AOI21 master PMOS
Xdyn1 dy2 divi vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ AOI21 series pair doubled, sets the set delay
Xdyn2 dy dm dy2 vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ AOI21 series pair doubled
Xdyn3 dy dq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ AOI21 hold pull-down
Xdqp1 dq1 reset vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ NOR q, series PMOS tripled so q settles before reset
Xdqp2 dq dy dq1 vdd sg13_lv_pmos w=3u l=0.13u ng=1 m=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ NOR q, series PMOS tripled
Xdqn1 dq reset vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ NOR q reset pull-down, four times minimum for a short overlap
Xdqn2 dq dy vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NOR q pull-down
Xdb1p dqb dq vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 m=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ output buffer first stage, fanout about 3
Xdb1n dqb dq vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1 m=1 ad=0.255p as=0.255p pd=2.18u ps=2.18u $ output buffer first stage
Xdb2p dn dqb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 m=1 as=1.36p ad=0.76p ps=9.36u pd=4.76u $ drives the 320 uA steering pair, about 40 fF
Xdb2n dn dqb vss vss sg13_lv_nmos w=2u l=0.13u ng=2 m=1 as=0.68p ad=0.38p ps=5.36u pd=2.76u $ drives the 320 uA steering pair

* coincidence detect
* Two stacks with the inputs in swapped order keep both sides' loads and delays equal
Xanp1 both rq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up
Xanp2 both dq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NAND pull-up
Xann1 both rq an1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NAND stack one, upper
Xann2 an1 dq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NAND stack one, lower
Xann3 both dq an2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NAND stack two, upper
Xann4 an2 rq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ NAND stack two, lower

* external clear
Xxip rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ rst inverter
Xxin rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ rst inverter
Xrsp1 reset both vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 m=1 as=1.59p ad=1.14p ps=11.12u pd=7.52u $ reset NAND, its rising edge on eight NOR gates (about 20 fF) sets the overlap
Xrsp2 reset rstb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=4 m=1 as=1.59p ad=1.14p ps=11.12u pd=7.52u $ reset NAND
Xrsn1 reset both rs1 vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ reset NAND series pair
Xrsn2 rs1 rstb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ reset NAND series pair

* wiring
cw_up up vss 5f
cw_dn dn vss 5f
cw_reset reset vss 3f
cw_refs refs vss 1f
cw_divs divs vss 1f
cw_refi refi vss 2f
cw_divi divi vss 2f
.ends pfd
