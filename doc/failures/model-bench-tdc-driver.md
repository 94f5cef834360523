# TDC offset from two decks that drove div unlike the loop

The model bench's TDC deck read an offset of -8.7 ps at tt and the TDC bench (benches/tdc.sp) +3.2 ps.
Both decks drive the reference through ref_buffer from a 50 ohm source with 200 ps edges and load
ref_clk, div and the code bits as the loop does, but div came from a source with 50 ps edges through
200 ohm in the model bench and through 1 kohm in the TDC bench. In the loop div_clk is driven by the
divider's cml_to_cmos from cell 2's mod_out, and the PFD's reading moves with the edge it is given.

Both decks now drive div through cml_to_cmos, fed by a copy of mod_out (0.4 V below 1.5 V, 50 ps
edges), and the model bench takes the stage's delay against the reference buffer's from its delay run
(-0.21 ns at tt). At tt the model bench's deck then reads a gain of 0.978 and an offset of +2.6 ps
(scratch run of measure_corner's TDC part), and `signoff sim benches/tdc_sweep.toml tdc --corner tt`
reads 0.977 and +3.4 ps.
