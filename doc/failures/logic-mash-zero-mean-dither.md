# Fractional tones after a restart with the zero-mean dither

The MASH's dither was changed on trial from 0 or +1 LSB to -1 or +1 LSB, so that the mean fraction is exactly the
programmed one instead of half an LSB above it. tb/mash_test.sv still passed, with a periodic share of
0.0003 to 0.0009 at 1/256, 3/256, 129/256 and 255/256. A hand run of scarlo_mash in Icarus that restarted
the MASH through hold before each of these fractions and 5/8 gave a periodic share of 0.045, 0.35, 0.50,
0.73 and 0.20 over 2^16 cycles, against 0.004 to 0.006 with the old dither. A Python copy of the RTL MASH
put the largest loop-filtered line at -48 to -55 dBc for those restarts (noise_budget.spur_dbc at N = 29 +
k/256, two LFSR start states), against -57 to -61 dBc with the old dither. Both are within the -40 dBc of
the specification's stretch row.

Cause: a restart puts the first accumulator at one half, which lies on the grid of every k/256 pattern.
The old dither made the first accumulator drift off that grid by half an LSB a cycle, and the second
accumulator by the square of that, so the pattern changed within a few hundred cycles. That drift is the
half-LSB offset itself. The zero-mean dither only lets the accumulator wander by about the square root of
the cycle count, which is far too slow. The unit test missed it because it applies each fraction on top
of the previous one without a restart, which leaves the first accumulator off the grid.

Status: the zero-mean dither was reverted. A stage-2 dither of 12 LFSR bits or an off-grid restart value
brings the share down to 0.002 or less in the Python copy, but at 5/8 both leave a line of -44 to -48 dBc.
The 0 or +1 LSB dither stays, with its half-LSB offset (3.7 Hz at the output) written into doc/logic.md
and pinned by tb/mash_test.sv, which now checks the mean first-stage input exactly.
