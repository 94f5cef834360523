# Varactor tuning range with vtune up to vdd

The first bank put the four varactor units on biases of 0.41 to 0.80 of vdd and let vtune run from 0 to vdd. In a vtune sweep of band 31 at the typical corner (vco_bank with coil and vco_core, vtune from a source) the slope peaked near 0.3 V and fell to about a third of that above 0.7 V. An NMOS unit with its gate at vbias_k and its source and drain at vtune only changes capacitance where vtune is near vbias_k less a threshold, and vbias_k cannot go much above 1 V because the gate also carries the tank swing. The upper part of the tuning range therefore had almost no gain.

The fix divides the DAC output to a span of 0.373 of vdd (an rppd shunt at the output, which also sets the 30 MHz pole) and restages the biases inside that span. The top bias of 0.845 vdd, against a lowest vtune of 0.035 vdd, keeps the gate at about 1.25 V at the fast corner with the swing included.
