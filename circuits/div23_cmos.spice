* Divider 2/3 cell in static CMOS on vdd
.subckt div23_cmos clk out mod_in mod_out p hold vdd vss

* clock phase and input inverters
XICBP ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives five keeper and input stacks
XICBN ckb clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives five keeper and input stacks
XIHBP holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hold is static
XIHBN holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ hold is static
XIPBP pb p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ p is static while it is used
XIPBN pb p vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ p is static while it is used
* modinb = not mod_in, or hold, which forces the end-of-cycle gate low while the cell is held
XIMBP0 modinb mod_in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one gate load on mod_in
XIMBP1 modinb holdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static while the chain runs
XIMBN0 modinb holdb MB_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two-high stack at twice width
XIMBN1 MB_0 mod_in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two-high stack at twice width
XIMBT MB_0 mod_in vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
cw_ckb ckb vss 4f

* Every inner node of a stack has a small tie to a rail that conducts whenever its stack is cut off on
* the rail side, so no node floats. Floating nodes were kicked 0.2 to 0.6 V past a rail by the gate
* edges, which put up to 1.8 V across the device between the node and the far end of its stack.

* keeper rails, cut while hold is high so that the hold devices below meet no opposing keeper
XKHP keep_hi hold vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ feeds five keepers, each at most one switching at a time
XKLN keep_lo holdb vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ feeds five keepers, each at most one switching at a time
cw_keep_hi keep_hi vss 3f
cw_keep_lo keep_lo vss 3f
* While held, the rails float, and the cut devices' own channel charge kicked keep_hi to 1.33 V at fast,
* which the stack ties passed on. A MIM capacitor on each rail takes the kick. Weak ties to the rails as
* well made the bench's held operating point fail at tt.
XCKH keep_hi vss cap_cmim w=5u l=5u $ about 40 fF
XCKL keep_lo vss cap_cmim w=5u l=5u $ about 40 fF

* next q = not q or s
XGQP0 d1 q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, one inverter width
XGQP1 d1 sb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, one inverter width
XGQN0 d1 q GQ_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two-high stack at twice width
XGQN1 GQ_0 sb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two-high stack at twice width
XGQT GQ_0 sb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
cw_d1 d1 vss 2f

* prescaler master, open while clk is low
XLA1IP1 LA1I_p d1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair at twice width
XLA1IPT LA1I_p d1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XLA1IP2 LA1_x clk LA1I_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair at twice width
XLA1IN2 LA1_x ckb LA1I_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair at twice width
XLA1IN1 LA1I_n d1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair at twice width
XLA1INT LA1I_n d1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XLA1OP a1 LA1_x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
XLA1ON a1 LA1_x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XLA1FP1 LA1F_p a1 keep_hi vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeper, same stack as the input
XLA1FPT LA1F_p a1 keep_lo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XLA1FP2 LA1_x ckb LA1F_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeper, same stack as the input
XLA1FN2 LA1_x clk LA1F_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeper, same stack as the input
XLA1FN1 LA1F_n a1 keep_lo vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeper, same stack as the input
XLA1FNT LA1F_n a1 keep_hi vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
cw_LA1_x LA1_x vss 2f
cw_a1 a1 vss 3f
* hold sets a1 to p while clk is high, when this latch stores; while clk is low it is transparent
* The hold devices sit at the latch node, so the inner nodes rest at the rail while the chain runs.
XHA1N1 LA1_x hold HA1_n1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three-high, meets no keeper
XHA1N2 HA1_n1 p HA1_n2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three-high, meets no keeper
XHA1N3 HA1_n2 clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three-high, meets no keeper
XHA1NT1 HA1_n1 holdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XHA1NT2 HA1_n2 holdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XHA1P1 LA1_x holdb HA1_p1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three-high, meets no keeper
XHA1P2 HA1_p1 p HA1_p2 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three-high, meets no keeper
XHA1P3 HA1_p2 ckb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ three-high, meets no keeper
XHA1PT1 HA1_p1 hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XHA1PT2 HA1_p2 hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie

* prescaler slave, open while clk is high
XLB1IP1 LB1I_p a1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair at twice width
XLB1IPT LB1I_p a1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XLB1IP2 LB1_x ckb LB1I_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair at twice width
XLB1IN2 LB1_x clk LB1I_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair at twice width
XLB1IN1 LB1I_n a1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair at twice width
XLB1INT LB1I_n a1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XLB1OP q LB1_x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
XLB1ON q LB1_x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XLB1FP1 LB1F_p q keep_hi vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeper, same stack as the input
XLB1FPT LB1F_p q keep_lo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XLB1FP2 LB1_x clk LB1F_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeper, same stack as the input
XLB1FN2 LB1_x ckb LB1F_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeper, same stack as the input
XLB1FN1 LB1F_n q keep_lo vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeper, same stack as the input
XLB1FNT LB1F_n q keep_hi vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
cw_LB1_x LB1_x vss 2f
cw_q q vss 3f
* hold sets q to p; while clk is high the input a1 already agrees
XHB1N1 LB1_x hold HB1_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two-high, meets no keeper
XHB1N2 HB1_n p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two-high, meets no keeper
XHB1NT HB1_n holdb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XHB1P1 LB1_x holdb HB1_p vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two-high, meets no keeper
XHB1P2 HB1_p p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two-high, meets no keeper
XHB1PT HB1_p hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie

* end of cycle = mod_in and not q
* The q device is at the vdd end, so a hold that comes while q is low moves only d2. With q at d2,
* GM_0 and d2 fell under its gate just as the hold flipped q, and kicked q 0.12 V below ground.
XGMP1 GM_0 q vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high stack at twice width, at vdd so its drain holds still at a hold
XGMP0 d2 modinb GM_0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high stack at twice width
XGMT GM_0 q vss vss sg13_lv_nmos w=0.5u l=0.26u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie; with 0.13u the divider bench's held operating point failed at tt
XGMN0 d2 modinb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parallel pull-down, one inverter width
XGMN1 d2 q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ parallel pull-down, one inverter width
cw_d2 d2 vss 2f

* end-of-cycle master, open while clk is low
XLA2IP1 LA2I_p d2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair at twice width
XLA2IPT LA2I_p d2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XLA2IP2 LA2_x clk LA2I_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair at twice width
XLA2IN2 LA2_x ckb LA2I_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair at twice width
XLA2IN1 LA2I_n d2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair at twice width
XLA2INT LA2I_n d2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XLA2OP a2 LA2_x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
XLA2ON a2 LA2_x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XLA2FP1 LA2F_p a2 keep_hi vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeper, same stack as the input
XLA2FPT LA2F_p a2 keep_lo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XLA2FP2 LA2_x ckb LA2F_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeper, same stack as the input
XLA2FN2 LA2_x clk LA2F_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeper, same stack as the input
XLA2FN1 LA2F_n a2 keep_lo vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeper, same stack as the input
XLA2FNT LA2F_n a2 keep_hi vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
cw_LA2_x LA2_x vss 2f
cw_a2 a2 vss 3f
XHA2P LA2_x holdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hold clears a2, meets no keeper

* end-of-cycle slave, drives mod_out directly to save delay in the mod loop
XLB2IP1 LB2I_p a2 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair at twice width
XLB2IPT LB2I_p a2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XLB2IP2 LB2_x ckb LB2I_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair at twice width
XLB2IN2 LB2_x clk LB2I_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair at twice width
XLB2IN1 LB2I_n a2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair at twice width
XLB2INT LB2I_n a2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XLB2OP mod_out LB2_x vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the level shifter or the previous cell
XLB2ON mod_out LB2_x vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the level shifter or the previous cell
XLB2FP1 LB2F_p mod_out keep_hi vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeper, same stack as the input
XLB2FPT LB2F_p mod_out keep_lo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XLB2FP2 LB2_x clk LB2F_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeper, same stack as the input
XLB2FN2 LB2_x ckb LB2F_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeper, same stack as the input
XLB2FN1 LB2F_n mod_out keep_lo vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeper, same stack as the input
XLB2FNT LB2F_n mod_out keep_hi vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
cw_LB2_x LB2_x vss 2f
cw_mod_out mod_out vss 8f
XHB2P LB2_x holdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hold clears mod_out, meets no keeper

* swallow: sb = not (end of cycle and p)
XGSP0 d3 a2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, one inverter width
XGSP1 d3 p vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ parallel pull-up, one inverter width
XGSN0 d3 a2 GS_0 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two-high stack at twice width
XGSN1 GS_0 p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two-high stack at twice width
XGST GS_0 p vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
cw_d3 d3 vss 2f

* swallow latch, open while clk is high
XLB3IP1 LB3I_p d3 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair at twice width
XLB3IPT LB3I_p d3 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XLB3IP2 LB3_x ckb LB3I_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ stacked pair at twice width
XLB3IN2 LB3_x clk LB3I_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair at twice width
XLB3IN1 LB3I_n d3 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair at twice width
XLB3INT LB3I_n d3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XLB3OP sb LB3_x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum inverter
XLB3ON sb LB3_x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ minimum inverter
XLB3FP1 LB3F_p sb keep_hi vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeper, same stack as the input
XLB3FPT LB3F_p sb keep_lo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XLB3FP2 LB3_x clk LB3F_p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ keeper, same stack as the input
XLB3FN2 LB3_x ckb LB3F_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeper, same stack as the input
XLB3FN1 LB3F_n sb keep_lo vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeper, same stack as the input
XLB3FNT LB3F_n sb keep_hi vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
cw_LB3_x LB3_x vss 2f
cw_sb sb vss 3f
XHB3N LB3_x hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ hold sets sb, meets no keeper

* output buffers
XIOBP qb q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one load on the loop node
XIOBN qb q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ one load on the loop node
XIOOP out qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the next cell clock input
XIOON out qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives the next cell clock input
cw_out out vss 5f

.ends div23_cmos
