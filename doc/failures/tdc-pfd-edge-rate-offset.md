# TDC offset from the PFD's input edges

With the integrator's and the DAC's currents taken from the bias cell, the TDC bench read tdc_offset_ps of +2.84, +3.05 and +1.62 ps at slow, tt and fast (`make tdc`, schematic). The reset overlap (212 ps at slow) was the first suspect, since both 320 uA sources run into the virtual grounds for that long. It was not the cause. In a side deck of the TDC bench held near zero offset at slow, with an ammeter on every branch into the virtual grounds, the up and down sources carried the same mean current to 0.01%, both virtual grounds sat at 0.767 V within 0.3 mV, and the difference of the up and down charges matched the difference of the up and dn pulse areas. The up pulse itself was longer: at zero offset at the pins it was 5.6 ps wider than dn at slow and 4.0 ps at tt, and all of it was in the set path (the falling edges of up and dn were within 0.2 ps).

The set path differs only in what drives it. ref_clk comes from the reference buffer and div from cml_to_cmos, with 96 and 175 ps edges (20-80%) at slow and 66 and 123 ps at tt. The PFD's input stage cancelled this at its own output, but its output then fell more slowly on the div side, and the second stage, which loaded it with 2.5 um of gate, turned that into 4 to 5 ps of delay.

The second stage is now 0.5/0.3 um instead of 1.5/1 um, so the first stage's output falls fast on a slow input, and the first stage's NMOS is 7.5 um instead of 6 um, which lowers its threshold a little further. The bench then read -1.38, +2.48 and +0.90 ps at slow, tt and fast, with gains of 0.979, 0.968 and 0.984 and overload recovery in 3, 1 and 2 cycles (as before). tt is still 0.5 ps outside the 2 ps aimed for. There the small second stage is itself slow (about 70 ps) and adds about 2.4 ps between the two sides, so the side deck's up pulse is still 3.1 ps wider than dn at tt (0.5 ps at slow). The two knobs move slow much more than tt: with the second stage alone slow read -0.04 ps and tt +3.33 ps, and with a 9 um NMOS slow read -4.08 ps and tt +2.34 ps. Closing tt needs an input stage whose delay does not follow the input edge at all, or equal edges at the two pins.

A first stage with a 1 um long PMOS (to lower its threshold further) looked good at zero offset but broke the overload test at slow: the PMOS took about 3 ns to restore refs and divs after a falling edge, so when the bench stepped the divider 1.2 ns early and div's low phase shrank to 2.85 ns, the PFD missed a div edge and settled into reading the divider 6.8 ns late (overload_saturated 0, recovery 8 cycles). The first stage's PMOS is therefore kept at minimum length.
