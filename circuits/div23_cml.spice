* Divider 2/3 cell in HBT current-mode logic on vreg
.subckt div23_cml clk_p clk_n out_p out_n mod_in_p mod_in_n mod_out_p mod_out_n p ibias vreg vss

* bias mirror and references
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA diode near 0.56 V, long gate for matching
XMBCM vcm ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1, 50 uA through the clock bias resistor
XRCM vreg vcm vss rppd w=0.5u l=22u $ about 12 kohm, clock gates biased near 0.9 V
XCCM vcm vss cap_cmim w=10u l=10u $ 150 fF keeps clock kick-back off the bias
XMBREF vref ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1, 50 uA into the reference resistor
XRREF vreg vref vss rppd w=0.5u l=7.4u $ about 4 kohm, half the logic swing below vreg
XCREF vref vss cap_cmim w=10u l=10u $ 150 fF holds the single-ended gate reference

* clock coupling
XCCKp clk_p ckp cap_cmim w=12u l=12u $ 216 fF, ten times the clock gate load
XRCKp vcm ckp vss rppd w=0.5u l=42u $ about 22 kohm, 4.7 ns with the coupling cap
cw_ckp ckp vss 10f
XCCKn clk_n ckn cap_cmim w=12u l=12u $ 216 fF, ten times the clock gate load
XRCKn vcm ckn vss rppd w=0.5u l=42u $ about 22 kohm, 4.7 ns with the coupling cap
cw_ckn ckn vss 10f

* program bit complement
XQP1 pn p pe vss npn13G2 Nx=1 $ p against the gate reference, 50 uA
XQP2 vreg vref pe vss npn13G2 Nx=1 $ reference side, collector to vreg
XMPT pe ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1 tail, 50 uA; p is quiet when it is used
XRP vreg pn vss rppd w=0.5u l=15u $ about 8 kohm, 0.4 V swing at 50 uA
cw_pn pn vss 5f

* prescaler master, open while clk is low: next q = not q or s
XRLA1X vreg a1n vss rppd w=1u l=3.9u $ 1 kohm, 0.4 V swing at 0.4 mA
XRLA1Y vreg a1 vss rppd w=1u l=3.9u $ 1 kohm, 0.4 V swing at 0.4 mA
XQLA1X0 a1n out_n LA1_ed vss npn13G2 Nx=1 $ smallest emitter, 0.4 mA sits below its high-injection knee
XQLA1X1 a1n s LA1_ed vss npn13G2 Nx=1 $ smallest emitter, 0.4 mA sits below its high-injection knee
XQLA1Y0 a1 vref LA1_ed vss npn13G2 Nx=1 $ smallest emitter, 0.4 mA sits below its high-injection knee
XQLA1HX a1n a1 LA1_eh vss npn13G2 Nx=1 $ regeneration pair, same size as the data side
XQLA1HY a1 a1n LA1_eh vss npn13G2 Nx=1 $ regeneration pair, same size as the data side
XMLA1T LA1_ed ckn LA1_t vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ clock switch, 0.4 mA inside 0.3 V of drain room at -40 C
XMLA1H LA1_eh ckp LA1_t vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ clock switch, 0.4 mA inside 0.3 V of drain room at -40 C
XMLA1S LA1_t ibias vss vss sg13_lv_nmos w=2u l=0.5u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 8:1 mirror, 0.4 mA tail
cw_a1n a1n vss 5f
cw_a1 a1 vss 5f

* prescaler slave, open while clk is high
XRLB1X vreg out_n vss rppd w=1u l=3.9u $ 1 kohm, 0.4 V swing at 0.4 mA
XRLB1Y vreg out_p vss rppd w=1u l=3.9u $ 1 kohm, 0.4 V swing at 0.4 mA
XQLB1X0 out_n a1 LB1_ed vss npn13G2 Nx=1 $ smallest emitter, 0.4 mA sits below its high-injection knee
XQLB1Y0 out_p a1n LB1_ed vss npn13G2 Nx=1 $ smallest emitter, 0.4 mA sits below its high-injection knee
XQLB1HX out_n out_p LB1_eh vss npn13G2 Nx=1 $ regeneration pair, same size as the data side
XQLB1HY out_p out_n LB1_eh vss npn13G2 Nx=1 $ regeneration pair, same size as the data side
XMLB1T LB1_ed ckp LB1_t vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ clock switch, 0.4 mA inside 0.3 V of drain room at -40 C
XMLB1H LB1_eh ckn LB1_t vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ clock switch, 0.4 mA inside 0.3 V of drain room at -40 C
XMLB1S LB1_t ibias vss vss sg13_lv_nmos w=2u l=0.5u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 8:1 mirror, 0.4 mA tail
cw_out_n out_n vss 10f
cw_out_p out_p vss 10f

* end-of-cycle master, open while clk is low: mod_in and not q
XRLA2X vreg a2 vss rppd w=1u l=3.9u $ 1 kohm, 0.4 V swing at 0.4 mA
XRLA2Y vreg a2n vss rppd w=1u l=3.9u $ 1 kohm, 0.4 V swing at 0.4 mA
XQLA2X0 a2 mod_in_n LA2_ed vss npn13G2 Nx=1 $ smallest emitter, 0.4 mA sits below its high-injection knee
XQLA2X1 a2 out_p LA2_ed vss npn13G2 Nx=1 $ smallest emitter, 0.4 mA sits below its high-injection knee
XQLA2Y0 a2n vref LA2_ed vss npn13G2 Nx=1 $ smallest emitter, 0.4 mA sits below its high-injection knee
XQLA2HX a2 a2n LA2_eh vss npn13G2 Nx=1 $ regeneration pair, same size as the data side
XQLA2HY a2n a2 LA2_eh vss npn13G2 Nx=1 $ regeneration pair, same size as the data side
XMLA2T LA2_ed ckn LA2_t vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ clock switch, 0.4 mA inside 0.3 V of drain room at -40 C
XMLA2H LA2_eh ckp LA2_t vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ clock switch, 0.4 mA inside 0.3 V of drain room at -40 C
XMLA2S LA2_t ibias vss vss sg13_lv_nmos w=2u l=0.5u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 8:1 mirror, 0.4 mA tail
cw_a2 a2 vss 5f
cw_a2n a2n vss 5f

* end-of-cycle slave, drives mod_out
XRLB2X vreg mod_out_n vss rppd w=1u l=3.9u $ 1 kohm, 0.4 V swing at 0.4 mA
XRLB2Y vreg mod_out_p vss rppd w=1u l=3.9u $ 1 kohm, 0.4 V swing at 0.4 mA
XQLB2X0 mod_out_n a2 LB2_ed vss npn13G2 Nx=1 $ smallest emitter, 0.4 mA sits below its high-injection knee
XQLB2Y0 mod_out_p a2n LB2_ed vss npn13G2 Nx=1 $ smallest emitter, 0.4 mA sits below its high-injection knee
XQLB2HX mod_out_n mod_out_p LB2_eh vss npn13G2 Nx=1 $ regeneration pair, same size as the data side
XQLB2HY mod_out_p mod_out_n LB2_eh vss npn13G2 Nx=1 $ regeneration pair, same size as the data side
XMLB2T LB2_ed ckp LB2_t vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ clock switch, 0.4 mA inside 0.3 V of drain room at -40 C
XMLB2H LB2_eh ckn LB2_t vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ clock switch, 0.4 mA inside 0.3 V of drain room at -40 C
XMLB2S LB2_t ibias vss vss sg13_lv_nmos w=2u l=0.5u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 8:1 mirror, 0.4 mA tail
cw_mod_out_n mod_out_n vss 10f
cw_mod_out_p mod_out_p vss 10f

* swallow latch: s = end of cycle and p
XRLB3X vreg s vss rppd w=1u l=3.9u $ 1 kohm, 0.4 V swing at 0.4 mA
XRLB3Y vreg sn vss rppd w=1u l=3.9u $ 1 kohm, 0.4 V swing at 0.4 mA
XQLB3X0 s a2n LB3_ed vss npn13G2 Nx=1 $ smallest emitter, 0.4 mA sits below its high-injection knee
XQLB3X1 s pn LB3_ed vss npn13G2 Nx=1 $ smallest emitter, 0.4 mA sits below its high-injection knee
XQLB3Y0 sn vref LB3_ed vss npn13G2 Nx=1 $ smallest emitter, 0.4 mA sits below its high-injection knee
XQLB3HX s sn LB3_eh vss npn13G2 Nx=1 $ regeneration pair, same size as the data side
XQLB3HY sn s LB3_eh vss npn13G2 Nx=1 $ regeneration pair, same size as the data side
XMLB3T LB3_ed ckp LB3_t vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ clock switch, 0.4 mA inside 0.3 V of drain room at -40 C
XMLB3H LB3_eh ckn LB3_t vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ clock switch, 0.4 mA inside 0.3 V of drain room at -40 C
XMLB3S LB3_t ibias vss vss sg13_lv_nmos w=2u l=0.5u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 8:1 mirror, 0.4 mA tail
cw_s s vss 5f
cw_sn sn vss 5f

* mod_in_p carries only its wire load, because LA2 reads mod_in_n against vref
cw_mod_in_p mod_in_p vss 8f

.ends div23_cml
