* SCARLO bias cell: 0.6 V bandgap reference, 50 uA mirrors and varactor biases
.subckt bias vdd vss rst vref ibias_reg ibias_vco ibias_cml1 ibias_cml2 ibias_buf ibias_int ibias_dac vbias3 vbias2 vbias1 vbias0

* bandgap core, 5 uA a branch
XMca va pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA unit, long for matching at low Vsd
XMcb vb pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matched to Mca
XQa va va vss vss npn13G2 Nx=1  $ one emitter
XQb0 ve ve vss vss npn13G2 Nx=1  $ eight emitters, dVbe = VT ln 8
XQb1 ve ve vss vss npn13G2 Nx=1  $ unit of the eight
XQb2 ve ve vss vss npn13G2 Nx=1  $ unit of the eight
XQb3 ve ve vss vss npn13G2 Nx=1  $ unit of the eight
XQb4 ve ve vss vss npn13G2 Nx=1  $ unit of the eight
XQb5 ve ve vss vss npn13G2 Nx=1  $ unit of the eight
XQb6 ve ve vss vss npn13G2 Nx=1  $ unit of the eight
XQb7 ve ve vss vss npn13G2 Nx=1  $ unit of the eight
XR0 vb ve vss rppd w=0.5u l=59.81u  $ PTAT current, 53.7 mV / R0
XR1a va vss vss rppd w=0.5u l=420.23u  $ CTAT current, Vbe / R1
XR1b vb vss vss rppd w=0.5u l=420.23u  $ matched to XR1a

* core amplifier
XMan1 ad vb atail vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ nmos pair, inputs near Vbe
XMan2 pg va atail vss sg13_lv_nmos w=16u l=1u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ matched to Man1
XMap1 ad ad vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ unit density, so pg sits at the unit bias
XMap2 pg ad vdd vdd sg13_lv_pmos w=16u l=2u ng=8 as=3.64p ad=3.04p ps=23.64u pd=19.04u $ matched to Map1
XMtp tbias pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 5 uA for the amplifier tail
XMtd tbias tbias vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ tail reference diode
XMtail atail tbias vss vss sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ 40 uA tail
XCc vdd pg cap_cmim w=15u l=15u  $ dominant pole on the mirror gates

* start-up
* The core also balances with the diodes off and all its current in R1, so the start-up pull-down
* stays on until the core current passes Vbe / (0.85 R1), which only the intended state reaches.
* The sense transistor works into a diode and an emitter resistor, never saturated: a saturated
* HBT here stopped the whole IP's transient at its first time step.
XMsc sense pg vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of the core current
XRth sense vss vss rppd w=0.5u l=357.18u  $ 0.85 R1, so sense passes Vbe only above Vbe / R1
XQs sdiode sense semit vss npn13G2 Nx=1  $ Vbe detector, about 4 uA once the core runs
XRe semit vss vss rppd w=0.5u l=70u  $ 36 kohm, limits the detector to a few uA
XMsd sdiode sdiode vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ collector load, keeps Vce near 0.5 V
XMsm sub sdiode vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ copy of the detector current
XMsk sub vdd vss vss sg13_lv_nmos w=0.5u l=40u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak sink, well under 1 uA
XMip su sub vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ inverter, su high while the core is off
XMin su sub vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ inverter
XMst pg su vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ pulls the mirror gates down from zero current

* reference output and filter
XMout vraw pg vdd vdd sg13_lv_pmos w=80u l=2u ng=20 as=16.4p ad=15.2p ps=96.2u pd=87.6u $ 100 uA into R2, low source impedance for the reset charge
XR2 vraw vss vss rppd w=1u l=23.06u  $ 0.6 V at 100 uA
XRf vraw vref vss rppd w=0.5u l=437.75u  $ filter, 225 kohm
XCf vref vss cap_cmim w=57.7u l=57.7u m=2  $ filter, 10 pF in two units, pole near 70 kHz
XMsw vraw rst vref vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ shorts XRf while rst is high
cw_vref vref vss 10f

* bias outputs, ten units each
XMreg ibias_reg pg vdd vdd sg13_lv_pmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 50 uA, Vsd 0.3 V or more
XMvco ibias_vco pg vdd vdd sg13_lv_pmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 50 uA, Vsd 0.3 V or more
XMcml1 ibias_cml1 pg vdd vdd sg13_lv_pmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 50 uA, Vsd 0.3 V or more
XMcml2 ibias_cml2 pg vdd vdd sg13_lv_pmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 50 uA, Vsd 0.3 V or more
XMbuf ibias_buf pg vdd vdd sg13_lv_pmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 50 uA, Vsd 0.3 V or more
XMint ibias_int pg vdd vdd sg13_lv_pmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 50 uA, Vsd 0.3 V or more
XMdac ibias_dac pg vdd vdd sg13_lv_pmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u $ 50 uA, Vsd 0.3 V or more
cw_reg ibias_reg vss 20f
cw_vco ibias_vco vss 20f
cw_cml1 ibias_cml1 vss 20f
cw_cml2 ibias_cml2 vss 20f
cw_buf ibias_buf vss 20f
cw_int ibias_int vss 20f
cw_dac ibias_dac vss 20f

* varactor biases, 60 kohm ladder: 0.325, 0.445, 0.685 and 0.845 of vdd
XRv0 vbias0 vss vss rppd w=1u l=75u  $ 19.5 kohm, 0.325 of vdd at vbias0
XRv1 vbias1 vbias0 vss rppd w=1u l=27.69u  $ 7.2 kohm, 0.12 step to vbias1
XRv2 vbias2 vbias1 vss rppd w=1u l=55.38u  $ 14.4 kohm, 0.24 step to vbias2
XRv3 vbias3 vbias2 vss rppd w=1u l=36.92u  $ 9.6 kohm, 0.16 step to vbias3
XRv4 vdd vbias3 vss rppd w=1u l=35.77u  $ 9.3 kohm, top, 0.155 of vdd
XCv3 vbias3 vss cap_cmim w=25u l=25u  $ 0.94 pF; with the ladder, vdd ripple is down 3 dB at 10 MHz here
XCv2 vbias2 vss cap_cmim w=25u l=25u  $ 0.94 pF, 6 MHz here
XCv1 vbias1 vss cap_cmim w=25u l=25u  $ 0.94 pF, 4.8 MHz here
XCv0 vbias0 vss cap_cmim w=25u l=25u  $ 0.94 pF, 4.7 MHz here; nothing below that is filtered

.ends bias
