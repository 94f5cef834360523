# Transistor runs started 200 ps off the settled phase

In the local run of .ci/run on 7697604 the tt transistor runs corrected by 0.292 MHz for the 100 ps
steps against 0.351 MHz from the model (model_error_pct 20.3). The divider edges after the release sat
42 to 448 ps before the reference, a mean of about -200 ps, and both runs drifted down by 1.5 MHz over
six periods while the loop pulled that offset in. The retarded run then reached -448 ps, beyond the
detector's 350 ps full scale, so part of its step was never seen.

The preset put the integrator, the code and the band at lock, but not the phase. After the release the
divider's offsets follow the MASH's running remainder (a mean of about -0.44 oscillator periods at a
fraction of 5/8) plus the chain's latency, and the first edge falls on whichever oscillator edge comes
first, so the offset a settled loop would hold is not known before the run.

Fix: the bench runs the reduced deck with the reference buffer and the logic from reset to the
divider's first edge, takes the moduli that follow from the logic alone, and advances the reference
from the first edge after the release by the amount that puts the mean offset over sixteen periods at
zero. The model's step case does the same from its own first edge. The bench prints the advance and
the first offset of each transistor run against the one predicted.
