# Slow-corner transient stops at a word change inside a hold

Because the divider bench's operating point fails at slow, the chain was run by hand at slow (ss, 125 C,
1.14 V) with the bench's logic and schedule but an ideal 3.9 GHz sine through 100 ohm in place of the
oscillator. Both runs stopped at 37.5 ns, the moment p0 and p1 rise inside the second hold, with
"Timestep too small": once in the bias cell's start-up sense transistor, and, with the bias cell
replaced by ideal 50 uA sources, in the regeneration pair of cell 1's prescaler master. The word change
swaps cell 1's swallow-latch hold switches (force_s) and cell 2's prescaler hold switches (force_q) while
their tails are held. The same change passed at tt in the bench.

Not yet fixed. The first hold of both runs gave 28.82 and 28.84 oscillator cycles for modulus 28.

With the HBT hold switches of commit 6fedee3 the bench's own operating point converges at slow and the
transient passes both word changes without a time-step collapse. What that run shows is in the
note on the long first period after a hold release at slow.
