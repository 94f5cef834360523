# Integrator common-mode loop ringing at about 20 MHz

At tt, with the divider about 150 ps ahead of the reference, the TDC codes did not settle into the two or three neighbouring levels of a first-order modulator. They cycled through 0 to 6 with a period of four to five reference cycles, and the integrator's output common mode swung between 0.52 and 0.81 V, growing over 600 ns. The comparators' thresholds move with the input common mode, so at 0.8 V a comparator set at -100 mV decided low for a differential input of -73 mV.

The same swing grew with the DAC codes held fixed and no comparator in the circuit, so it came from the integrator alone. Each PFD pulse pulls charge from both virtual grounds, the outputs follow through the integrating capacitors, and the output common-mode loop, sensed through two 100 kohm resistors, rang at about 20 MHz with too little phase margin to damp it.

A 100 fF MIM capacitor now sits across each sense resistor, so the sense node follows the outputs at high frequency and the loop gains a zero. With fixed codes the common mode then stayed within 6 mV over 200 ns (it had swung 170 mV), and in the full TDC at the same offset it held at 0.661 V while the codes stayed within 1 to 3 over 600 ns.
