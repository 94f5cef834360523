# First divider period of 16 after the hold was released

In the first settling runs the divider's first period after release was 16 oscillator cycles instead of
29, which left the loop 3.6 ns off and dragged it through a long saturated pull-in (typical corner,
settling-run deck). Verilator starts every register at 0, so the div_clk-domain reset synchroniser was
already low when rst_n fell and the MASH flops, which reset on its falling edge, never saw one; p stayed
at 0 until the first div_clk edge.

Fix: both co-simulation libraries are built with Verilator's --x-initial-edge, which gives such flops
their edge at time zero, and the loop bench holds rst_n high for three reference cycles before it
asserts it.
