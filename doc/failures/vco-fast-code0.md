# Transient fails at code 0 at the fast corner

With the DAC output starting 20 mV above ground, the vco bench at the fast corner (ff, 1.26 V, -40 C) failed in every band at code 0: ngspice stopped at the first time step after the operating point with "Timestep too small ... trouble with node vtune". The same deck ran at 30 mV and 50 mV, and code 0 ran at the typical and slow corners. Every varactor source and drain then sits at about 20 mV above the substrate, and the convergence failure is in that junction region at -40 C.

The DAC offset was raised to 0.035 of vdd (42 mV at typical, 45 mV at fast) with a 112 kohm rppd from vdd, and the varactor biases were raised by the same 0.018 of vdd. The first code of band 0 then runs at both the fast and the typical corner.
