# Regulator supply rejection at 1.71 V

The first regulator drove a 3000 um pass device from a diode-connected 1:40 copy, so its gate followed vdd18. At 1 MHz with 14 mA the supply rejection was 13 dB at the typical corner, 5 dB at the slow corner and 20 dB at the fast corner (regulator alone, .ac from vdd18 to vreg, the form of the regulator bench). With only 0.21 V across the pass device at 1.71 V it sits near triode, so its output conductance carries the ripple straight to vreg, and the loop has less than 10 dB of gain left at 1 MHz. The error amplifier's tail was also close to triode and put ripple onto the driver node.

Three changes brought it to 35 dB at the slow corner. The copy's drain is now held near vreg by a cascode, so ripple on vdd18 changes both drains alike and cancels in the copy. The driver has its own cascode and the tail is longer and wider. A first version tied the cascode gate to a level shift from vreg, which gave 28 to 33 dB but also cancelled the pass device's output conductance, and with a current-source load the output conductance came out at -0.3 mS at the slow corner (a right-half-plane pole). The cascode gate is therefore set by a slow servo that holds the copy's drain at 2.5 vref instead. A fixed bias in its place put the copy's drain up to 60 mV away from vreg over the corners, which cost up to 15 dB at the slow corner.

The last 3 dB came from the error amplifier's offset. Its load was denser than the driver, so vreg sat 7 to 10 mV high at 125 C, the copy's drain then sat below vreg, and the fast-hot crossing (ff, 1.14 V, 1.71 V, 125 C) gave 29.9 dB. The load now has the driver's density, and that crossing gives 33.2 dB.
