* CMOS to current-mode level shifter on vreg
.subckt cmos_to_cml in out_p out_n vreg vss

* bias
XRA vreg vth vss rppd w=0.5u l=21u $ 11 kohm, switching point vth near 0.97 V
XRB vth nb vss rppd w=0.5u l=23u $ 12 kohm, about 48 uA with RA
XMB nb nb vss vss sg13_lv_nmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ wide diode for a low tail voltage
XCTH vth vss cap_cmim w=6u l=6u $ 54 fF keeps input kick off the threshold

* current switch
XMIN out_n in cs vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ thick oxide, its drain reaches vreg while the gate is at 0 V
XMTH out_p vth cs vss sg13_hv_nmos w=20u l=0.45u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ matched to the input switch
* With the input low, cs follows vth down to about 0.16 V and the mirror enters triode, so the tail
* gives 84 uA instead of 96 uA at tt (74 against 81 uA at ss, -40 C). We accept that because the cells
* read these outputs against their 1.30 V gate reference, and the weaker low level stays at least
* 0.22 V below it.
XMT cs nb vss vss sg13_lv_nmos w=8u l=0.5u m=2 as=2.72p ad=2.72p ps=16.68u pd=16.68u $ 2:1 mirror
XRLP vreg out_p vss rppd w=0.5u l=11u $ 5.7 kohm, 0.45 to 0.51 V swing from slow to fast
XRLN vreg out_n vss rppd w=0.5u l=11u $ 5.7 kohm, 0.45 to 0.51 V swing from slow to fast
cw_out_p out_p vss 8f
cw_out_n out_n vss 8f
cw_cs cs vss 3f

.ends cmos_to_cml
