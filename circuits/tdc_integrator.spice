* TDC active-RC integrator with PFD current steering and input common-mode loop
.subckt tdc_integrator up dn rst dac_p dac_n out_p out_n ibias vdd vss

* bias mirror, 10 uA units
Xbd ibias ibias vss vss sg13_lv_nmos w=12.5u l=1u ng=5 m=1 as=2.75p ad=2.75p ps=17.2u pd=17.2u $ diode, five 10 uA units, about 0.45 V
Xtup tail_up ibias vss vss sg13_lv_nmos w=80u l=1u ng=32 m=1 as=15.95p ad=15.2p ps=97.76u pd=92.16u $ 320 uA up source, 32 units
Xtdn tail_dn ibias vss vss sg13_lv_nmos w=80u l=1u ng=32 m=1 as=15.95p ad=15.2p ps=97.76u pd=92.16u $ 320 uA down source, 32 units
Xttail tail1 ibias vss vss sg13_lv_nmos w=50u l=1u ng=20 m=1 as=10.25p ad=9.5p ps=63.2u pd=57.6u $ 200 uA first-stage tail, 20 units
Xtl2p out_p ibias vss vss sg13_lv_nmos w=37.5u l=1u ng=15 m=1 as=7.5p ad=7.5p ps=46u pd=46u $ 150 uA second-stage load, 15 units
Xtl2n out_n ibias vss vss sg13_lv_nmos w=37.5u l=1u ng=15 m=1 as=7.5p ad=7.5p ps=46u pd=46u $ 150 uA second-stage load, 15 units
Xtcm tail_cm ibias vss vss sg13_lv_nmos w=5u l=1u ng=2 m=1 as=1.7p ad=0.95p ps=11.36u pd=5.76u $ 20 uA common-mode amplifier tail, 2 units
Xtin tail_in ibias vss vss sg13_lv_nmos w=2.5u l=1u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ 10 uA input common-mode amplifier tail, 1 unit

* up and down steering
* The idle current is dumped to vdd, so the source stays in saturation between pulses
Xiup upb up vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ complement for the dump switch
Xiun upb up vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ complement for the dump switch
Xidp dnb dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ complement for the dump switch
Xidn dnb dn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ complement for the dump switch
Xsup dac_p up tail_up vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 320 uA switch, about 0.1 V drop when on
Xsud vdd upb tail_up vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ dump switch, same size for an equal source node
Xsdn dac_n dn tail_dn vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 320 uA switch
Xsdd vdd dnb tail_dn vss sg13_lv_nmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ dump switch

* first stage
Xin1 o1n dac_p tail1 vss sg13_lv_nmos w=16u l=0.25u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ input pair, 100 uA each, gm about 1.5 mS
Xin2 o1p dac_n tail1 vss sg13_lv_nmos w=16u l=0.25u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ input pair
Xld1 o1n pcm vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 100 uA load, set by the common-mode loop
Xld2 o1p pcm vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 100 uA load

* second stage
Xop2 out_p o1p vdd vdd sg13_lv_pmos w=24u l=0.25u ng=4 m=1 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 150 uA idle, sources the 320 uA pulse current
Xon2 out_n o1n vdd vdd sg13_lv_pmos w=24u l=0.25u ng=4 m=1 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 150 uA idle
XRzp o1p zp vss rppd w=1u l=2u $ 580 ohm, a little under 1/gm of the second stage (about 0.74 kohm), so the right-half-plane zero sits near 2.6 GHz
XCcp zp out_p cap_cmim w=16u l=16u $ Miller capacitor, about 0.4 pF
XRzn o1n zn vss rppd w=1u l=2u $ nulling resistor
XCcn zn out_n cap_cmim w=16u l=16u $ Miller capacitor

* integrating capacitors
XCip out_p dac_p cap_cmim w=20.6u l=20.6u $ 0.64 pF, one code step of 32 fC is 50 mV
XCin out_n dac_n cap_cmim w=20.6u l=20.6u $ 0.64 pF
XCgp dac_p vss cap_cmim w=17.3u l=17.3u $ 0.45 pF, halves the common-mode dip of a PFD pulse
XCgn dac_n vss cap_cmim w=17.3u l=17.3u $ 0.45 pF

* references, 2/3 and 1/2 of vdd
* The virtual grounds sit at 2/3 vdd so that the input pair's tail keeps its headroom through the PFD pulse dip at the slow corner
XRr1 vdd ref_in vss rhigh w=0.5u l=32u $ divider top, about 5 uA
XRr2 ref_in ref_out vss rhigh w=0.5u l=16u $ divider middle
XRr3 ref_out vss vss rhigh w=0.5u l=48u $ divider bottom

* output common-mode loop
XRcp out_p ocm vss rhigh w=0.5u l=40u $ sense, about 100 kohm a side
XRcn out_n ocm vss rhigh w=0.5u l=40u $ sense
XCcmp out_p ocm cap_cmim w=8.2u l=8.2u $ 100 fF across each sense resistor: its zero keeps the common-mode loop from ringing
XCcmn out_n ocm cap_cmim w=8.2u l=8.2u $ at about 20 MHz, which the PFD pulses otherwise pump up
Xcm1 pcm ocm tail_cm vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ common-mode pair, 10 uA each
Xcm2 vdd ref_out tail_cm vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ common-mode pair
Xcmd pcm pcm vdd vdd sg13_lv_pmos w=0.8u l=0.5u ng=1 m=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ diode, one tenth of a first-stage load

* input common-mode loop
* The PFD and DAC sinks pull about 15 to 35 uA from each virtual ground, so these injectors return it
XRip dac_p icm vss rhigh w=0.5u l=20u $ sense, about 50 kohm a side
XRin dac_n icm vss rhigh w=0.5u l=20u $ sense
Xci1 vdd icm tail_in vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input common-mode pair, 5 uA each
Xci2 pin ref_in tail_in vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ input common-mode pair
Xcid pin pin vdd vdd sg13_lv_pmos w=4u l=1u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ injector diode, 5 uA, wide so the pair below keeps its drain headroom
Xcip dac_p pin vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ injector, 20 uA nominal, range 0 to 40 uA
Xcin dac_n pin vdd vdd sg13_lv_pmos w=16u l=1u ng=4 m=1 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ injector

* overload clamp
* Beyond about 0.45 V of differential output the PMOS on the high side conducts, and two mirrors
* return its current into the virtual ground on that side, so PFD charge beyond full scale is
* cancelled there instead of winding up the integrator and pulling the virtual grounds away. Gate and
* source are the two outputs, so the clamp needs no bias and is deep in subthreshold over the linear
* range (about 0.18 V differential). A higher mirror ratio overshoots: at 2:1 and the fast corner a
* 1.2 ns error read as code 3 instead of 0.
Xkp kp out_n out_p out_p sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ senses out_p above out_n, own well on its source
Xkpd kp kp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NMOS diode
Xkpm kpp kp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one to one into the PMOS diode
Xkpp kpp kpp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS diode
Xkps dac_p kpp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one to one into the virtual ground on the same side
Xkn kn out_p out_n out_n sg13_lv_pmos w=8u l=0.13u ng=2 m=1 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ senses out_n above out_p
Xknd kn kn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ NMOS diode
Xknm knp kn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ one to one
Xknp knp knp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ PMOS diode
Xkns dac_n knp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one to one into the virtual ground

* differential reset
* While rst is high the two outputs and the two virtual grounds are each shorted together, which
* clears the differential charge and leaves both common-mode loops alone
Xrip rstb rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ local complement
Xrin rstb rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ local complement
Xron out_p rst out_n vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ outputs near 0.6 V, about 1 kohm with the PMOS
Xrop out_p rstb out_n vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ outputs
Xrgn dac_p rst dac_n vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ virtual grounds near 0.8 V, carried mostly by the PMOS
Xrgp dac_p rstb dac_n vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ virtual grounds, takes the DAC's 14 uA at a few mV

* wiring
cw_outp out_p vss 20f
cw_outn out_n vss 20f
cw_dacp dac_p vss 15f
cw_dacn dac_n vss 15f
cw_up up vss 5f
cw_dn dn vss 5f
.ends tdc_integrator
