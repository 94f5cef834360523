# Oscillator bench over its time budget

The vco bench was first written to run all 32 bands at 33 tuning codes, one transient from the operating point per code with 3 start-up and 20 measured cycles at 50 steps a cycle. Band 16 alone took 110 s of CPU at the typical corner (3.3 s a code), so the whole grid needs about 59 CPU minutes, about 30 minutes of wall time with two ngspice processes. That is three times the ten-minute budget and over the bench's 20-minute limit. Almost all of the time goes into the 13 rfmode MOS devices of the bank, whose NQS model costs about 30 us an evaluation, and into the 41 static transistors of the DAC.

The bench now solves the DAC once per corner at its operating point (the whole vco level, 33 codes) and holds each settled vtune through the DAC's output resistance and pole capacitor in the oscillator runs. Seven bands (0, 8, 12, 16, 20, 24 and 31) get the 33-code grid, and the other 25 get codes 0, 512 and 1023. Each curve is monotonic, so its end codes fix the range and the overlap exactly, while the gain and slope figures come from the seven full bands. The typical corner then takes 9.9 minutes of wall time (18.1 CPU minutes) and the fast corner 11.9 minutes (21.5 CPU minutes), so the fast corner is still somewhat over the ten-minute budget but inside the 20-minute limit.
