* CMOS to current-mode level shifter on vreg
.subckt cmos_to_cml in out_p out_n vreg vss

* bias
XRA vreg vth vss rppd w=0.5u l=26u $ 13.3 kohm, switching point vth near 0.92 V
XRB vth nb vss rppd w=0.5u l=11u $ 5.7 kohm, 44 uA with RA
XMB nb nb vss vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 44 uA diode
XCTH vth vss cap_cmim w=6u l=6u $ 54 fF keeps input kick off the threshold

* current switch
XMIN out_n in cs vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ steers the tail from a 1.2 V swing
XMTH out_p vth cs vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to the input switch
XMT cs nb vss vss sg13_lv_nmos w=1u l=0.5u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 2:1 mirror, 73 to 84 uA tail
XRLP vreg out_p vss rppd w=0.5u l=11u $ 5.7 kohm, 0.42 to 0.46 V swing at tt
XRLN vreg out_n vss rppd w=0.5u l=11u $ 5.7 kohm, 0.42 to 0.46 V swing at tt
cw_out_p out_p vss 8f
cw_out_n out_n vss 8f
cw_cs cs vss 3f

.ends cmos_to_cml
