* Divider 2/3 cell in HBT current-mode logic on vreg
.subckt div23_cml clk_p clk_n out_p out_n mod_in_p mod_in_n mod_out_p mod_out_n p hold hold_clock force_q force_mod force_s ibias vreg vdd vss

* bias mirror and references
XMB ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 50 uA diode near 0.56 V, long gate for matching
XMBCM vcm_lo ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1, 50 uA through the clock bias resistor
XRCMA vreg vcm_hi vss rppd w=0.5u l=14.6u $ about 8.0 kohm; with the next, 12 kohm, clock gates biased near 0.9 V
XRCMB vcm_hi vcm vss rppd w=0.5u l=7.4u $ about 4.0 kohm, vcm_hi is the clock high level when held
XRCMC vcm vcm_lo vss rppd w=0.5u l=10.4u $ about 5.7 kohm, vcm_lo is the clock low level when held
XCCM vcm vss cap_cmim w=10u l=10u $ 150 fF keeps clock kick-back off the bias
XCCMH vcm_hi vss cap_cmim w=10u l=10u $ 150 fF, the clamp below draws only its charge
XCCML vcm_lo vss cap_cmim w=10u l=10u $ 150 fF, the clamp below draws only its charge
XMBREF vref_low ibias vss vss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1:1, 50 uA into the reference resistor
XMBREFC vref vref vref_low vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ diode cascode, the mirror keeps about 0.4 V of the 1.3 V
XRREF vreg vref vss rppd w=0.5u l=7.4u $ about 4 kohm, half the logic swing below vreg
XCREF vref vss cap_cmim w=10u l=10u $ 150 fF holds the single-ended gate reference

* hold gates
* While hold is high, each latch stores its force level: a1 and out take force_q, a2 and mod_out
* take force_mod, s takes force_s. A hold switch on one side of the latch takes the whole tail, so
* the state is set whatever the clock does. The switches are HBTs whose bases swing the whole of
* vreg. Their emitters sit on the tail one Vbe below vreg, above the clocked pairs' emitters, so
* the clocked side is starved. A thin-oxide switch there had 1.5 V from gate to drain when off, and
* a thick-oxide one needed about ten times the width to win against the clock. One thin-oxide NAND
* on vdd and one thick-oxide inverter on vreg drive each base. Every path has the same two stages,
* so the latches are released together.
* The NAND's inner node is tied to vdd while its force input is low, because left floating it was
* kicked below ground and put 1.47 V across the hold device at fast.
XIqN q_b force_q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static
XIqP q_b force_q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static
XGq_setN1 q_set_x hold q_set_n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high, assert edge, not timed
XGq_setN2 q_set_n force_q vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high, assert edge, not timed
XGq_setT q_set_n force_q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XGq_setP1 q_set_x hold vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ release edge into the thick-oxide gate
XGq_setP2 q_set_x force_q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static
XGq_setON hold_q_set q_set_x vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ release edge into up to three switch bases; at 6 um the bases fell 260 to 290 ps after the hold pin at slow
XGq_setOP hold_q_set q_set_x vreg vreg sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ assert edge; a vdd-level gate leaves it 0.3 V from on
cw_q_set_x q_set_x vss 2f
cw_hold_q_set hold_q_set vss 5f
XGq_clearN1 q_clear_x hold q_clear_n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high, assert edge, not timed
XGq_clearN2 q_clear_n q_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high, assert edge, not timed
XGq_clearT q_clear_n q_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XGq_clearP1 q_clear_x hold vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ release edge into the thick-oxide gate
XGq_clearP2 q_clear_x q_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static
XGq_clearON hold_q_clear q_clear_x vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ release edge into up to three switch bases; at 6 um the bases fell 260 to 290 ps after the hold pin at slow
XGq_clearOP hold_q_clear q_clear_x vreg vreg sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ assert edge; a vdd-level gate leaves it 0.3 V from on
cw_q_clear_x q_clear_x vss 2f
cw_hold_q_clear hold_q_clear vss 5f
XImodN mod_b force_mod vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static
XImodP mod_b force_mod vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static
XGmod_setN1 mod_set_x hold mod_set_n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high, assert edge, not timed
XGmod_setN2 mod_set_n force_mod vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high, assert edge, not timed
XGmod_setT mod_set_n force_mod vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XGmod_setP1 mod_set_x hold vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ release edge into the thick-oxide gate
XGmod_setP2 mod_set_x force_mod vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static
XGmod_setON hold_mod_set mod_set_x vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ release edge into up to three switch bases; at 6 um the bases fell 260 to 290 ps after the hold pin at slow
XGmod_setOP hold_mod_set mod_set_x vreg vreg sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ assert edge; a vdd-level gate leaves it 0.3 V from on
cw_mod_set_x mod_set_x vss 2f
cw_hold_mod_set hold_mod_set vss 5f
XGmod_clearN1 mod_clear_x hold mod_clear_n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high, assert edge, not timed
XGmod_clearN2 mod_clear_n mod_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high, assert edge, not timed
XGmod_clearT mod_clear_n mod_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XGmod_clearP1 mod_clear_x hold vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ release edge into the thick-oxide gate
XGmod_clearP2 mod_clear_x mod_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static
XGmod_clearON hold_mod_clear mod_clear_x vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ release edge into up to three switch bases; at 6 um the bases fell 260 to 290 ps after the hold pin at slow
XGmod_clearOP hold_mod_clear mod_clear_x vreg vreg sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ assert edge; a vdd-level gate leaves it 0.3 V from on
cw_mod_clear_x mod_clear_x vss 2f
cw_hold_mod_clear hold_mod_clear vss 5f
XIsN s_b force_s vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static
XIsP s_b force_s vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static
XGs_setN1 s_set_x hold s_set_n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high, assert edge, not timed
XGs_setN2 s_set_n force_s vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high, assert edge, not timed
XGs_setT s_set_n force_s vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XGs_setP1 s_set_x hold vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ release edge into the thick-oxide gate
XGs_setP2 s_set_x force_s vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static
XGs_setON hold_s_set s_set_x vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ release edge into up to three switch bases; at 6 um the bases fell 260 to 290 ps after the hold pin at slow
XGs_setOP hold_s_set s_set_x vreg vreg sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ assert edge; a vdd-level gate leaves it 0.3 V from on
cw_s_set_x s_set_x vss 2f
cw_hold_s_set hold_s_set vss 5f
XGs_clearN1 s_clear_x hold s_clear_n vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high, assert edge, not timed
XGs_clearN2 s_clear_n s_b vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-high, assert edge, not timed
XGs_clearT s_clear_n s_b vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stack node tie
XGs_clearP1 s_clear_x hold vdd vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ release edge into the thick-oxide gate
XGs_clearP2 s_clear_x s_b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static
XGs_clearON hold_s_clear s_clear_x vss vss sg13_hv_nmos w=12u l=0.45u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u $ release edge into up to three switch bases; at 6 um the bases fell 260 to 290 ps after the hold pin at slow
XGs_clearOP hold_s_clear s_clear_x vreg vreg sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ assert edge; a vdd-level gate leaves it 0.3 V from on
cw_s_clear_x s_clear_x vss 2f
cw_hold_s_clear hold_s_clear vss 5f

* clock clamp, cell 2 only
* A held cell 1 leaves cell 2's clock static at its high level. hold_clock clamps cell 2's clock gates
* to the same level, so the coupling caps keep their running charge through a hold of any length and
* the first edge after the release switches cleanly. Left to decay, the caps stalled cell 2 for about
* seven cycles after the release. The held output sits at its static levels (vreg and vreg - 0.45 V at
* slow) while the running one centres near vreg - 0.18 V, so the low clamp is set further from vcm than
* the high one. With both at vcm +- 0.15 V the clock kept a -0.05 to -0.1 V offset for several ns
* after a release, and at slow cell 2 lost an edge.
XCLP ckp hold_clock_b vcm_hi vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ settles the coupling cap in about 1 ns
XCLN ckn hold_clock_b vcm_lo vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PMOS as well, an NMOS with a vdd gate hardly turns on at 0.74 V
XCBN hold_clock_b hold_clock vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static
XCBP hold_clock_b hold_clock vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ static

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
* while held, a1 = force_q
XKA1S a1n hold_q_set LA1_t vss npn13G2 Nx=1 $ base at vreg takes the tail from the clocked pairs
XKA1C a1 hold_q_clear LA1_t vss npn13G2 Nx=1 $ base at vreg takes the tail from the clocked pairs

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
* while held, out = force_q
XKB1S out_n hold_q_set LB1_t vss npn13G2 Nx=1 $ base at vreg takes the tail from the clocked pairs
XKB1C out_p hold_q_clear LB1_t vss npn13G2 Nx=1 $ base at vreg takes the tail from the clocked pairs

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
* while held, a2 = force_mod
XKA2S a2n hold_mod_set LA2_t vss npn13G2 Nx=1 $ base at vreg takes the tail from the clocked pairs
XKA2C a2 hold_mod_clear LA2_t vss npn13G2 Nx=1 $ base at vreg takes the tail from the clocked pairs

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
* while held, mod_out = force_mod
XKB2S mod_out_n hold_mod_set LB2_t vss npn13G2 Nx=1 $ base at vreg takes the tail from the clocked pairs
XKB2C mod_out_p hold_mod_clear LB2_t vss npn13G2 Nx=1 $ base at vreg takes the tail from the clocked pairs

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
* while held, s = force_s
XKB3S sn hold_s_set LB3_t vss npn13G2 Nx=1 $ base at vreg takes the tail from the clocked pairs
XKB3C s hold_s_clear LB3_t vss npn13G2 Nx=1 $ base at vreg takes the tail from the clocked pairs

* mod_in_p carries only its wire load, because LA2 reads mod_in_n against vref
cw_mod_in_p mod_in_p vss 8f

.ends div23_cml
