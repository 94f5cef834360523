# PFD offset from the edge rates at its two inputs

With the new TDC bench (ref_clk loaded with 60 fF, div driven through 1 kohm with 50 ps edges into 40 fF), the old TDC read +10.3 ps at zero offset at tt. At that time ref_clk came from a 16/8 um buffer and went straight into the PFD's clock inverter and AOI gate, and so did div.

Matched two-inverter buffers on both inputs, tried first with a balanced first stage (1.5/1 um, switching at vdd/2), did not remove the offset. In a side deck with ref_clk from the reference buffer and div from the 1 kohm model, the delay from the pin's 50% point to the buffer output was 17 to 33 ps longer on div at every corner. The two pins have different edge rates (about 50 ps 20-80% on ref_clk and 100 ps on div at tt), and an inverter's delay grows with its input's transition time, by about 0.2 to 0.35 ps for each ps of edge. The same deck with div driven through 200 ohm gave the opposite sign at slow, so the error follows the edges and not the PFD.

Two changes bring it under 5 ps in the bench (+3.2, -0.4 and +2.8 ps at tt, slow and fast). The first stage of each input buffer is now NMOS-heavy (0.15/6 um, switching near a third of vdd), which starts the edge earlier on a slow input and halves the sensitivity to about 0.1 ps per ps. The reference buffer's output stage is 8/4 um instead of 16/8 um, so ref_clk's edge (about 85 ps 20-80% at tt in the side deck) is close to div's. The comparators now take their strobe from a buffer of their own (tdc_strobe), so ref_clk carries only the PFD's input stage and the strobe buffer's input.

The offset still depends on how div_clk is driven. At tt the same bench read about -7 ps with div driven through 200 ohm instead of 1 kohm, and about +0.6 ps with div driven by an inverter of the size of the divider's output stage (3/1.5 um), so every deck must use the same drive and loads.
