# PFD reset overlap of 230 ps

The up and dn pulse widths in the TDC bench put the reset overlap at about 230 ps at tt, against about 150 ps intended. Most of the excess came from the two inverters added to the reset path when the coincidence NAND was made symmetric (see the note on the step around zero offset), and from a reset NAND too small for the eight NOR gates it drives.

The two delay inverters are gone, the reset NAND's PMOS are 6 um and the reset pull-downs of the q NOR gates are 2 um. The overlap came to 159 ps at tt (221 ps at slow, 114 ps at fast) then. Since the PFD's input buffers changed (a3eacdc), the TDC bench with the bias cell's currents (`make tdc` on a3eacdc, schematic) gives 156 ps at tt, 212 ps at slow and 114 ps at fast, which the datasheet and signoff/pending carry. In a side deck of the PFD with the integrator as its load, the difference of the up and dn pulse areas stayed within about 1 ps of a straight line through offsets from -50 to +80 ps at tt and slow, where the cases crossed zero, so the shorter reset did not bring back the step around zero.
