# Latch nodes of div23_cmos float at the clock edges and overshoot at fast

Once cell 4's q no longer dipped below ground (see the note on the hold kick on q), the fast corner
showed the next excursion. A hand run of the fast deck to 50 ns (schematic, with the divider bench's
stress include) gave 1.363 V across XLA1OP and XLA1ON of cell 3, gate to source and gate to drain, and
the whole divider bench at fast gave 1.366 V on XLA2OP of cell 3 (commit 3769a07, schematic), so the
fast corner still exceeds 1.32 V.

Cause, from the same run. Every latch of div23_cmos has its clocked devices at the latch node, with clk
on one branch and ckb, made from clk by the local inverter XICBP/XICBN, on the other. When clk rises, a
high latch node loses its input pull-up (a PMOS gated by clk) before its keeper pull-up (a PMOS gated
by ckb) turns on, because ckb lags clk by about 35 ps at fast. For that time the node floats, and the
turning-off 2 um PMOS dumps its channel charge and gate overlap charge onto it. At 12.30 ns in the fast
run LA1_x, LA2_x and LB2_x of cell 3 all rose to 0.093 to 0.097 V above vdd on one clock edge. Low nodes
do the same below ground on the falling edge (LB3_x reached -0.088 V). At tt the same nodes reach about
0.09 V above vdd (1.289 V), which is inside the limit, and this was the case before the fix of q too.

A clock inverter of twice the width (4/2 um) made ckb follow sooner and brought the excursions to +0.080
and -0.068 V over the first 14 ns of the fast deck (1.347 V on XHA2P of cell 3). That is not enough, so
it was not kept. At 1.26 V the limit leaves 60 mV for any overshoot, so a fix has to keep the latch
nodes driven through the clock edges, for example by moving the clocked devices to the rail end of each
stack or by a latch style whose nodes never float. That is open.
