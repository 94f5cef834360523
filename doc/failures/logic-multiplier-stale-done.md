# Gain trim read the previous product

The first cold start around the model ended in FAILED at the end of the gain trim, with a trimmed
oscillator gain ratio of 0 (logic bench, lock_29_4, typical parameters). The sequencer started the
shared shift-and-add multiplier and tested its done flag in the next cycle, when done still showed the
previous product (here the chirp centre, which was 0), because the multiplier clears done only when it
sees the start pulse.

Fix: every wait for a product also requires that the start pulse is low, in the sequencer and in the
chirp control.
