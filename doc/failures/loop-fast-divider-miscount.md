# Divider periods miscounted at fast in the transistor runs

With the runs started in lock (`signoff sim signoff/scarlo.toml loop --corner fast`), both fast transistor
runs counted 29 28 30 31 28 30 31 28 30 oscillator cycles in the divider periods after the release, where
the logic programmed 29 29 30 30 29 30 30 29 30: ten periods miscounted over the two runs. The first
period after the release is right, and every wrong pair sums to the programmed pair, so the chain divides
by the right total but its output edge moves by one oscillator cycle back and forth. At tt and slow the
same runs count every period right.

Cause. Each miscounted period used the p0 of the next word. The divider bench's timing, with the chain
driven by the oscillator at the fast corner's top band (4.12 GHz), shows where the cells read their bits,
in oscillator cycles from the div_clk edge: cell 3 reads p2 while m4 is active (about -11 to -2.5), cell 2
reads p1 while m3 is active (about -3.7 to +0.6), and cell 1's swallow latch holds p0 from +0.7 to +1.7.
The loop bench's co-simulated logic changes p 100 ps after the edge, and its bits reached cell 1 at +0.6
cycles: in a deck of that chain with the bits switched 0.1 ns after each edge between 27 and 28 (p2, p1 and
p0 all change), cell 1's swallow latch dropped at +1.18 and a period of 26 came in the sixth period. The
bench had switched only p2, 1.8 ns after the edge, and saw nothing.

Fix. A leaf block, div_program_latch, passes p to the cells only while cell 4's output f5 is low (about +8
to +16 cycles, away from every reading window) or the chain is held (so a hold still takes the bits the
logic sets up). The latency is unchanged: bits set after edge n still rule the period from edge n + 1 to
edge n + 2. The same deck then divides 27 and 28 in turn with no error for logic delays of 0.1 ns and
3.0 ns. The divider bench now switches p2, p1 and p0 between 27 and 28, 0.1 ns after each edge.
In hand runs of the loop bench with the latch (`signoff sim signoff/scarlo.toml loop --corner C`), both
transistor runs count every period right at tt, slow and fast, and at fast the model is 3.9% from the
transistors (0.421 against 0.438 MHz).
