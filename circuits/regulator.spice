* SCARLO regulator: sg13_hv PMOS LDO, 1.8 V in, 1.5 V out
.subckt regulator vdd18 vreg vref vreg_ok ibias vss
xloop vdd18 vreg vref vreg_ok ibias fb fb vss regulator_loop
.ends regulator

* The feedback tap and the amplifier input are separate ports, so the regulator bench can open the loop
* there for its loop-gain probe. Everything else instantiates the regulator above, with the two joined.
.subckt regulator_loop vdd18 vreg vref vreg_ok ibias fb_tap fb vss

* bias mirrors
XMbias ibias ibias vss vss sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u $ 50 uA diode, 0.6 to 0.75 V over corners
XMref pbias ibias vss vss sg13_hv_nmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u $ 50 uA into the pmos reference
XMpref pbias pbias vdd18 vdd18 sg13_hv_pmos w=160u l=2u ng=10 as=35.2p ad=30.4p ps=196.4u pd=163.8u $ pmos reference, Vsg about 0.85 V
XMbleed vreg ibias vss vss sg13_hv_nmos w=320u l=1u ng=32 as=63.8p ad=60.8p ps=352.76u pd=332.16u $ 200 uA minimum load keeps the pass gm up

* error amplifier
* Every pair with vref on a gate sits in its own well, tied to its tail. With the wells on vdd18 the
* ripple reached vref through the pairs, and the bias cell's 225 kohm filter let it stay there.
XMtail tail pbias vdd18 vdd18 sg13_hv_pmos w=192u l=2u ng=12 as=41.28p ad=36.48p ps=229.16u pd=196.56u $ 60 uA tail, Vsd 0.3 V left at 1.71 V
XMin1 ea1 vref tail tail sg13_hv_pmos w=80u l=1u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u $ pmos pair for a 0.6 V input, own well on the tail
XMin2 eax fb tail tail sg13_hv_pmos w=80u l=1u ng=4 as=21.2p ad=15.2p ps=122.12u pd=81.52u $ matched to Min1
XMld1 ea1 ea1 vss vss sg13_hv_nmos w=5u l=0.7u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ mirror load at the density of Mdrv, so eax rests at ea1
XMld2 eax ea1 vss vss sg13_hv_nmos w=5u l=0.7u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ matched to Mld1
cw_tail_well tail vss 150f
* Rz is silicided poly for its +3100 ppm/K: the mid-band gain then rises at 125 C, where the pass
* device has least headroom, and falls at -40 C, where the phase margin is thinnest.
XRz eax lag vss rsil w=0.5u l=464u  $ lag zero, sets the mid-band gain, 6.5 kohm at 27 C
XCz lag vss cap_cmim w=70.71u l=70.71u m=8  $ 60 pF in eight units under the 5625 um2 limit, lag zero near 400 kHz at 27 C

* gate driver and pass device
* The pass gate is set by a 1:40 copy whose drain the servo holds at 1.5 V, so vdd18 ripple moves both
* drains alike and cancels in the copy. The servo aims at 2.5 vref and not at vreg, because tracking vreg
* would also cancel the pass device's output conductance and leave a right-half-plane pole.
XMdrv drv eax vss vss sg13_hv_nmos w=60u l=0.7u ng=4 as=15.9p ad=11.4p ps=92.12u pd=61.52u $ sinks up to 1.5 mA in dropout
XMdrvc gate vcn drv vss sg13_hv_nmos w=120u l=0.45u ng=4 as=31.8p ad=22.8p ps=182.12u pd=121.52u $ cascode, keeps vdd18 ripple off the driver current
XMcnp vcn pbias vdd18 vdd18 sg13_hv_pmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ 10 uA for the cascode bias
XMcnn vcn vcn vss vss sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ long diode, vcn about 1 V
XCcn vcn vss cap_cmim w=20u l=20u  $ cascode bias decoupling
XMdio mirror gate vdd18 vdd18 sg13_hv_pmos w=300u l=0.45u ng=2 as=102p ad=57p ps=601.36u pd=300.76u $ 1:40 copy of the pass device
XMcas gate vcas mirror mirror sg13_hv_pmos w=480u l=1u ng=8 as=109.2p ad=91.2p ps=603.64u pd=483.04u $ holds the copy's drain at 1.5 V
XRmt mirror msense vss rhigh w=0.5u l=360u  $ mirror sense divider, about 1 uA
XRmb msense vss vss rhigh w=0.5u l=240u  $ 0.4 of the mirror node
XMstail stail pbias vdd18 vdd18 sg13_hv_pmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ 10 uA servo tail
XMs1 s1 vref stail stail sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ servo pair, mirror node against 2.5 vref
XMs2 vcas msense stail stail sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ matched to Ms1
cw_stail_well stail vss 50f
XMsl1 s1 s1 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror load
XMsl2 vcas s1 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to Msl1
XCcas vcas vss cap_cmim w=56.57u l=56.57u m=2  $ 9.6 pF in two units, slows the servo well below 1 MHz
XMpass vreg gate vdd18 vdd18 sg13_hv_pmos w=12000u l=0.45u ng=240 as=2295p ad=2280p ps=12191.8u pd=12091.2u $ wide for a low Vdsat at 0.21 V headroom, about 25 mV dropout at 20 mA
cw_gate gate vss 20f

* feedback divider, vreg = 2.5 vref
XRtop vreg tuv vss rppd w=2u l=136.56u  $ top of divider
XRuv tuv fb_tap vss rppd w=2u l=2.24u  $ 3% under-voltage tap
XRov fb_tap tov vss rppd w=2u l=2.234u  $ 3% over-voltage tap
XRbot tov vss vss rppd w=2u l=90.1u  $ bottom of divider
XCff vreg fb_tap cap_cmim w=14u l=14u  $ 0.3 pF, phase lead near the 20 MHz crossover
cw_fb fb_tap vss 5f

* output capacitor
XCout vreg vss cap_cmim w=70.71u l=70.71u m=40  $ 300 pF, 40 units of 5000 um2
cw_vreg vreg vss 20f

* under-voltage comparator
XMutail utail pbias vdd18 vdd18 sg13_hv_pmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ 10 uA tail
XMu1 u1 tuv utail utail sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ high output when vreg above 1.455 V
XMu2 uok vref utail utail sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ matched to Mu1
cw_utail_well utail vss 50f
XMul1 u1 u1 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror load
XMul2 uok u1 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to Mul1

* over-voltage comparator
XMotail otail pbias vdd18 vdd18 sg13_hv_pmos w=32u l=2u ng=2 as=10.88p ad=6.08p ps=65.36u pd=32.76u $ 10 uA tail
XMo1 o1 vref otail otail sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ high output when vreg below 1.545 V
XMo2 ook tov otail otail sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u $ matched to Mo1
cw_otail_well otail vss 50f
XMol1 o1 o1 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror load
XMol2 ook o1 vss vss sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matched to Mol1

* start-up boost: charges the lag capacitor while vreg is under the window
XMbst bst pbias vdd18 vdd18 sg13_hv_pmos w=128u l=2u ng=8 as=29.12p ad=24.32p ps=163.64u pd=131.04u $ 40 uA from the pmos reference
XMbsw lag uokf bst vdd18 sg13_hv_pmos w=10u l=0.45u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ on while the under-voltage comparator is low
XMbi1p ubar uok vdd18 vdd18 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ squares up the comparator output to vdd18
XMbi1n ubar uok vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ so the switch is fully off in regulation
XMbi2p uokf ubar vdd18 vdd18 sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ second inverter
XMbi2n uokf ubar vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ second inverter

* window logic on vreg
XMnap1 okb uok vreg vreg sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nand pull-up
XMnap2 okb ook vreg vreg sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nand pull-up
XMnan1 okb uok nand vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nand pull-down
XMnan2 nand ook vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ nand pull-down
XMinvp vreg_ok okb vreg vreg sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ output inverter, 0 to vreg
XMinvn vreg_ok okb vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ output inverter
cw_ok vreg_ok vss 5f

.ends regulator_loop
