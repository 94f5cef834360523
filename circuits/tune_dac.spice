* tune_dac: 10-bit rppd R-2R ladder with divided output and 30 MHz pole
.subckt tune_dac tune9 tune8 tune7 tune6 tune5 tune4 tune3 tune2 tune1 tune0 vtune vdd vss

* bit 9
xbuf_n9 bar9 tune9 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; small input buffer, light load on the logic
xbuf_p9 bar9 tune9 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_n9 leg9 bar9 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 28 ohm, 0.14% of the 2R leg
xleg_p9 leg9 bar9 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u  ; 2.8x the NMOS, equal on-resistance within 3 ohm at every corner
xrleg_a9 leg9 mid9 vss rppd w=1u l=38u  ; 2R as two unit resistors for matching
xrleg_b9 mid9 node9 vss rppd w=1u l=38u
xrseries9 node9 node8 vss rppd w=1u l=38u  ; R, 10 kohm

* bit 8
xbuf_n8 bar8 tune8 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf_p8 bar8 tune8 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_n8 leg8 bar8 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xleg_p8 leg8 bar8 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u
xrleg_a8 leg8 mid8 vss rppd w=1u l=38u
xrleg_b8 mid8 node8 vss rppd w=1u l=38u
xrseries8 node8 node7 vss rppd w=1u l=38u

* bit 7
xbuf_n7 bar7 tune7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf_p7 bar7 tune7 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_n7 leg7 bar7 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xleg_p7 leg7 bar7 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u
xrleg_a7 leg7 mid7 vss rppd w=1u l=38u
xrleg_b7 mid7 node7 vss rppd w=1u l=38u
xrseries7 node7 node6 vss rppd w=1u l=38u

* bit 6
xbuf_n6 bar6 tune6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf_p6 bar6 tune6 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_n6 leg6 bar6 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xleg_p6 leg6 bar6 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u
xrleg_a6 leg6 mid6 vss rppd w=1u l=38u
xrleg_b6 mid6 node6 vss rppd w=1u l=38u
xrseries6 node6 node5 vss rppd w=1u l=38u

* bit 5
xbuf_n5 bar5 tune5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf_p5 bar5 tune5 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_n5 leg5 bar5 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xleg_p5 leg5 bar5 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u
xrleg_a5 leg5 mid5 vss rppd w=1u l=38u
xrleg_b5 mid5 node5 vss rppd w=1u l=38u
xrseries5 node5 node4 vss rppd w=1u l=38u

* bit 4
xbuf_n4 bar4 tune4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf_p4 bar4 tune4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_n4 leg4 bar4 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xleg_p4 leg4 bar4 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u
xrleg_a4 leg4 mid4 vss rppd w=1u l=38u
xrleg_b4 mid4 node4 vss rppd w=1u l=38u
xrseries4 node4 node3 vss rppd w=1u l=38u

* bit 3
xbuf_n3 bar3 tune3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf_p3 bar3 tune3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_n3 leg3 bar3 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xleg_p3 leg3 bar3 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u
xrleg_a3 leg3 mid3 vss rppd w=1u l=38u
xrleg_b3 mid3 node3 vss rppd w=1u l=38u
xrseries3 node3 node2 vss rppd w=1u l=38u

* bit 2
xbuf_n2 bar2 tune2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf_p2 bar2 tune2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_n2 leg2 bar2 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xleg_p2 leg2 bar2 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u
xrleg_a2 leg2 mid2 vss rppd w=1u l=38u
xrleg_b2 mid2 node2 vss rppd w=1u l=38u
xrseries2 node2 node1 vss rppd w=1u l=38u

* bit 1
xbuf_n1 bar1 tune1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf_p1 bar1 tune1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_n1 leg1 bar1 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xleg_p1 leg1 bar1 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u
xrleg_a1 leg1 mid1 vss rppd w=1u l=38u
xrleg_b1 mid1 node1 vss rppd w=1u l=38u
xrseries1 node1 node0 vss rppd w=1u l=38u

* bit 0
xbuf_n0 bar0 tune0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbuf_p0 bar0 tune0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xleg_n0 leg0 bar0 vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xleg_p0 leg0 bar0 vdd vdd sg13_lv_pmos w=67u l=0.13u ng=12 as=14.4p ad=12.73p ps=83.33u pd=71.56u
xrleg_a0 leg0 mid0 vss rppd w=1u l=38u
xrleg_b0 mid0 node0 vss rppd w=1u l=38u

* termination
xterm_n term vdd vss vss sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; same on-resistance as a leg pull-down
xrterm_a node0 termmid vss rppd w=1u l=38u
xrterm_b termmid term vss rppd w=1u l=38u

* output divider and pole
* The span is scaled to 0.373 vdd because the varactor biases cannot rise above about 1 V. It
* starts 0.035 vdd up, and the varactor biases carry the same offset.
* The leg switches are wide because a 10 ohm mismatch between a pull-up and a pull-down
* already costs half an LSB at the MSB step.
xrout node9 vtune vss rppd w=1u l=1.9u  ; 0.5 kohm series
xrshunt vtune vss vss rppd w=1u l=25.2u  ; 6.6 kohm shunt
xroffset vdd vtune vss rppd w=0.5u l=215u  ; 112 kohm, 42 mV offset at code 0
xcpole vtune vss cap_cmim w=30u l=30u  ; 1.35 pF on 3.9 kohm, pole near 30 MHz

* wiring
cw_node9 node9 vss 5f
cw_vtune vtune vss 10f
.ends tune_dac
