# TDC offset read through the divider source's RC

The model bench's first TDC run at tt read +32.9 ps at zero divider offset, where the tdc bench had
read -7.9 ps. The divider input was driven through 1 kohm, as in the tdc bench, but now into the 40 fF
that the logic and route put on div_clk, so its edge reached the PFD about 30 ps after the source's
edge and the offset was set at the source.

The bench now drives div through 200 ohm and takes the offset between the 50% crossings of ref_clk and
div at the TDC's own pins, averaged over the cycles it reads, and fits the TDC's gain and offset against
that measured offset. At tt this gives a gain of 0.985 and an offset of -6.3 ps.
