# Cell 2 loses its first clock edge after a release at fast and hot

The divider bench at the fast, hot crossing (ff with res, cap and hbt bcs, 125 C, vdd 1.14 V;
`signoff sim signoff/scarlo.toml divider --corner fast --at temp=125 --at vdd=1.14`, schematic, commit
192cac5) counts right once running: 8 periods checked, no count error. The first period after the
release with f4 and f5 high (modulus 28) is 29.36 oscillator cycles (+1.36), while the other release
(modulus 27) gives 26.86 (-0.14). The release latency alone spreads the error over one cycle, so 1.5
cycles between the two releases points to a lost edge.

A hand run of the same deck to 40 ns (the signoff run's own deck with its control section replaced by
a waveform dump) shows it. Cell 1 restarts at once and f2 toggles every cycle from 1.3 cycles after the
release. Cell 2 holds q = 0 and should toggle on f2's first rising edge (2.2 cycles after the release),
but f3 first rises only after the second one (5.15 cycles), and from then on every 4.0 cycles. Cell 2's
held clock is ckp 1.080 V and ckn 0.708 V (0.372 V differential). In the first running cycle it swings
from -0.106 to +0.388 V, so its centre is about +0.14 V, and it drifts down over the next 4 ns to about
-0.175 / +0.245 V. With only 0.1 V below zero the master latch does not take the first low half.

Cause. The clamp levels (ckp about 0.165 V above vcm, ckn about 0.2 V below) match the running charge at
the slow corner, where they were tuned. At fast and hot cell 1's static low level lies closer to its
running centre, so the held ckn is too low for the running charge. The repair of the clamp's settling
(see the note on the held clock's settling) kept these levels on purpose. The old circuits cannot be
compared here, because the divider bench's operating point fails on them at this crossing (commit
4c347fb, "Transient op failed" after gmin and source stepping).

Open. Fixed clamp levels cannot match both ends. A fix has to make the held levels follow the cell's
own static and running levels, for example from a replica of cell 1's output stage on a coupling
divider with the same ratio. The locked corners are not affected: slow and fast count right and their
first periods stay inside the window given in the datasheet.
