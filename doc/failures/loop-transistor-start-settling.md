# Transistor runs started away from the preset

The first transistor runs started in lock by reset presets counted every period right but showed a
correction of 5 kHz against the 460 kHz that the loop equations give for a 100 ps step. Both runs had
identical divider edges, 400 to 860 ps after the reference, so the TDC sat at full scale in both and saw
nothing of the step. The oscillator started at 3.43 GHz and reached the preset's 3.70 GHz only about 80 ns
later. Each run's operating point was solved with the logic's outputs low (band 0, code 0), because the
co-simulated logic drives its reset values only from its first event, and the bank and the tuning DAC
then took that long to settle. The old runs hid this behind 100 ns of register writes.

Fix: the whole IP's operating point is solved once with the logic's reset levels (the preset band and
code, the divider held) as fixed inputs, and the transistor runs take it as initial conditions. A run of
24 ns from there oscillated at 3.7037 GHz from the first nanosecond.
