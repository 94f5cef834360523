* TDC threshold ladder, taps 25 mV apart around vdd/2
.subckt tdc_ladder vdd vss tap6 tap5 tap4 tap3 tap2 tap1 tap0

* string
XRtop vdd tap6 vss rppd w=1u l=96u $ top end, 0.525 V at about 20 uA
XR65 tap6 tap5 vss rppd w=1u l=4.2u $ 25 mV step at 20 uA
XR54 tap5 tap4 vss rppd w=1u l=4.2u $ 25 mV step
XR43 tap4 tap3 vss rppd w=1u l=4.2u $ 25 mV step
XR32 tap3 tap2 vss rppd w=1u l=4.2u $ 25 mV step
XR21 tap2 tap1 vss rppd w=1u l=4.2u $ 25 mV step
XR10 tap1 tap0 vss rppd w=1u l=4.2u $ 25 mV step
XRbot tap0 vss vss rppd w=1u l=96u $ bottom end, same as the top

* kickback decoupling
XC6 tap6 vss cap_cmim w=10u l=10u $ 150 fF, holds the tap against strobe kickback
XC5 tap5 vss cap_cmim w=10u l=10u $ 150 fF
XC4 tap4 vss cap_cmim w=10u l=10u $ 150 fF
XC3 tap3 vss cap_cmim w=10u l=10u $ 150 fF
XC2 tap2 vss cap_cmim w=10u l=10u $ 150 fF
XC1 tap1 vss cap_cmim w=10u l=10u $ 150 fF
XC0 tap0 vss cap_cmim w=10u l=10u $ 150 fF
.ends tdc_ladder
