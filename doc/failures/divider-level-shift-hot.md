# Cell 2 and the CML to CMOS shifter failed at the slow corner

In the first whole chain, run on the chain bench at the slow corner (ss, 125 C, vdd 1.14 V) at 3.6 GHz, div_clk never toggled. Two faults showed. Cell 2 got only 0.25 V peak to peak a side on its clock gates from cell 1's 0.3 V swing, so its latches stayed partly transparent and it followed its input instead of dividing. The cml_to_cmos shifter used npn emitter followers into a PMOS pair. When hot, one Vbe of shift put the pair's gates so high that its sources needed more than the 1.14 V supply, and its output stuck at vdd.

The CML swing was raised to 0.4 V. The shifter now uses NMOS source followers into an NMOS pair with PMOS diode loads, mirrored to a rail-to-rail node. Its shift tracks temperature less than a Vbe does.
