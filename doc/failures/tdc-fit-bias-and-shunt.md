# The settling run's TDC read zero away from the fitted TDC

In the local run of .ci/run on a clean clone of d6eb739, the settling run's tail sat 3.2 ps (tt) and
10.0 ps (slow) below the fitted linear loop's, and at slow the real-number model missed the run's peak
by 25.8% (doc/failures/loop-settling-slower-than-fit.md). Most of the peak miss comes from the tail:
the peak is taken against the mean of the last four 16-cycle windows, which was -17 ps in the run and
about -7 ps in the loop.

The fitted TDC came from the model bench's TDC deck, which fed the integrator and the DAC from ideal
50 uA sources and had no node shunt. The settling deck feeds them from the bias cell, and kept a
100 Mohm shunt on every node so that its operating point converged.

Cause. Hand runs of the model bench's three TDC decks at slow (the files of the loop bench's block
folder from that CI run, one change at a time, schematic) gave the offset at which the TDC reads zero:

| TDC deck | Gain | Zero at (ps) |
| --- | --- | --- |
| as fitted: ideal 50 uA, 20 ps largest step, trtol 7 | 0.994 | -1.23 |
| bias cell's currents | 0.969 | -7.29 |
| bias cell's currents and the 100 Mohm shunt | 0.948 | -11.76 |
| largest step 50 ps | 1.024 | +3.81 |
| largest step 100 ps | 1.004 | -9.46 |
| largest step 200 ps | 1.005 | -12.39 |
| largest step 200 ps, trtol 1 | 0.997 | -1.23 |

So the bias cell and the shunt together move the zero by -10.5 ps at slow, which is the tail's
difference. The shunt lifted the bias cell's vref from 0.6000 to 0.6147 V in the settling deck's
operating point at tt. The time step matters only at ngspice's default trtol of 7; a deck with XSPICE
devices runs at trtol 1 (ngspice says "Reducing trtol to 1 for xspice 'A' devices"), and at trtol 1
the 200 ps step of the settling deck reads as the 20 ps fit does.

Fix. The model bench's TDC deck and the TDC bench take the integrator's and the DAC's currents from
the bias cell, as the loop does. The settling deck solves its operating point with the 100 Mohm shunt
only to get node guesses, and runs from them with a 10 Gohm shunt; from the guesses its operating
point at tt converged with no stepping. The bench fails if a settling run's operating point needed
stepping, because the fallback leaves the XSPICE sources unset.
