# Integrator common-mode relaxation at the slow corner

The first integrator held its virtual grounds at 7/12 of vdd (0.67 V at the slow supply) with an NMOS input pair. In the integrator check at the slow corner (PFD driven at zero offset, 7 uA DAC load a side), both outputs and both virtual grounds swung together between about 0.05 V and 1.2 V with a period of about 32 ns, and the TDC bench at slow read -178 ps for a -300 ps offset.

Each PFD pulse pulls the virtual grounds down by up to 0.2 V. At 0.67 V this starves the input pair's tail, the first stage loses its current, the output common mode falls and drags the virtual grounds further down through the integrating capacitors. The input common-mode loop then recovers with a large overshoot. The injector diode of that loop also took 0.76 V, which left its amplifier pair in triode, so the loop could not deliver its full 40 uA.

The virtual grounds now sit at 2/3 of vdd, a 0.45 pF MIM capacitor on each virtual ground halves the pulse dip, and the injector diode and injectors are four times wider. The same check at slow then stayed within about 0.6 to 0.76 V on the virtual grounds, and the TDC bench ran at all three corners.
