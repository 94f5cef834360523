# Modulus 27 out of the transistor runs' reach

The transistor runs must count periods of every modulus from 27 to 30 at N_int = 28, so that p2 toggles
and p1p0 takes every value. The MASH restarts with its first accumulator at one half and its second at
zero. From that start, the 16-cycle channels in the output range give no 27: at 28.875 the moduli after
the release are 28, 28, 29, 30, 28, 29, 29, 28, 30, 29, and so on (the logic's own timing run in the loop
bench, dither included). Of the channels at N_int = 28 that repeat within 16 cycles, only 28.375 gives all
four, with 27 and 30 in the eleventh and twelfth periods after the release. At fast it lies below the
oscillator's reach: the loop bench stopped with "band 0 reaches 3.5469 GHz only at code 0"
(`signoff sim signoff/scarlo.toml loop --corner fast`, commit 2b03c2d, band 0 at 3.559 GHz at code 0).

The bench now locks at 28.875 and fails on the missing modulus 27. A reset parameter for the first
accumulator's restart value would let the bench choose the start state. In a Python copy of the RTL MASH
a restart at 7/16 (0x700000) with the second accumulator at zero gives 28, 28, 29, 29, 30, 27, 30, 29,
29, 28 at 28.875, so all four moduli fall inside the present 10.5-cycle runs. Not fixed: it needs a change
to scarlo_mash.
