# Integrator windup beyond full scale

With the divider 1.2 ns late or early, far beyond the TDC's +-350 ps, the integrator's outputs went to the rails, the opamp lost control and the PFD kept pulling charge from the virtual grounds. In the new TDC bench at tt the differential output reached +1.20 and -1.19 V, one virtual ground fell 705 mV and the other rose 320 mV, and once the error was removed the codes stayed at full scale for all 8 cycles the bench counts (the review had counted 9 to 15). During acquisition that stored charge pulls the loop the wrong way for up to about 120 ns.

The integrator now has an overload clamp. A PMOS with its source on one output and its gate on the other conducts once the differential output passes about 0.45 V. Its current is mirrored, through an NMOS and a PMOS diode, into the virtual ground on the same side, so the charge beyond full scale is cancelled where the PFD takes it. The clamp's gate-source voltage is the differential output itself, so over the linear range (about 0.18 V) it is some 0.25 V below threshold and adds no measurable gain error.

The first version sank the mirrored current from the opposite virtual ground instead. On top of the PFD's overload current that was more than the input common-mode injectors can return (about 40 uA a side), both virtual grounds fell to 0.1 to 0.4 V, and with a 1.2 ns error the codes read 4 instead of 7. A 4:1 mirror into the same side then overshot and rang with a period of two cycles, the high-side virtual ground alternating between 0.76 and 1.01 V. At 2:1 the fast corner cancelled too much of a 1.2 ns early divider: the code read 3 instead of 0, so the TDC would have read a large error as a small one. The mirrors are now 1:1.

The TDC bench now holds a 1.2 ns error for 8 cycles, once late and once early, then removes it and counts the cycles whose code is still 0 or 7. It also checks that the codes really sat at full scale during the overload, and reports no recovery (8 cycles) if they did not. With the 1:1 clamp the codes are back inside 1 to 6 after 1, 2 and 1 cycles at tt, slow and fast. The differential output stays within about +-0.82 V. The virtual grounds still dip by 0.34 to 0.36 V during each 1.2 ns pulse, before the clamp has taken over, and rise by at most 0.11 V; this charge comes back within the cycle and is not carried into the codes.
