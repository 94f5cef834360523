# Channel writes lost in the logic bench's reset

The logic bench's first run failed at N = 28.8: the apply was refused and the sequencer stayed in HOLD.
The bench wrote FRAC_LOW on the second reference edge after rst_n rose, while the register block was
still in reset, so the word kept the reset value's low half (28.7984, below the channel range). The
cases at 29.4 passed only because that low half was already right.

Fix: the bench waits three reference cycles after rst_n rises before its first write.
