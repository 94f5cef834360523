* SCARLO output buffer: HBT CML stage from vreg, AC-coupled inputs
.subckt output_buffer in_p in_n out_p out_n ibias vreg vss

* tail current, 80 times ibias
XMdiode ibias ibias vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 50 uA diode, about 0.5 V
XMtail tail ibias vss vss sg13_lv_nmos w=400u l=1u ng=80 as=77.5p ad=76p ps=441u pd=430.4u $ 4 mA, Vdsat about 0.15 V under emitters near 0.3 V
cw_tail tail vss 10f

* base bias, 0.75 vreg
XRbt vreg vb vss rppd w=1u l=30.0u  $ divider top, about 50 uA
XRbb vb vss vss rppd w=1u l=90.0u  $ divider bottom
XCb vb vss cap_cmim w=40u l=40u  $ 2.4 pF, holds vb against the base currents
XRbp vb bp vss rppd w=1u l=19.2u  $ 5 kohm feed, high-pass near 50 MHz with the coupling capacitor
XRbn vb bn vss rppd w=1u l=19.2u  $ matched to XRbp

* input coupling
XCcp in_p bp cap_cmim w=20u l=20u  $ 0.6 pF, about ten times the base capacitance
XCcn in_n bn cap_cmim w=20u l=20u  $ matched to XCcp
cw_bp bp vss 5f
cw_bn bn vss 5f

* switching pair and loads
XQp out_n bp tail vss npn13G2 Nx=4  $ 4 mA peak, below the peak-fT density
XQn out_p bn tail vss npn13G2 Nx=4  $ matched to XQp
XRlp vreg out_p vss rppd w=20u l=4.9u  $ 67 ohm, a pole near 13 GHz with the 150 fF load, so the swing is 4 mA x 67 ohm plus what the tail's capacitance adds at twice the frequency: 302 to 364 mV from a 300 mV drive
XRln vreg out_n vss rppd w=20u l=4.9u  $ matched to XRlp
cw_outp out_p vss 15f
cw_outn out_n vss 15f

.ends output_buffer
