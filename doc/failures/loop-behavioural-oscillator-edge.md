# A behavioural divider edge went missing

In two settling runs (typical corner: an early one with a behavioural stand-in for the TDC that is not
kept, and one with the transistor TDC) one divider period came out as two, 59 and 60 oscillator cycles:
one output event of the behavioural oscillator and divider went missing, in the first run where the
analog solver had cut its time step to a fraction of a picosecond. Forcing an analog time point at every
oscillator edge removed the loss in the first run but made the settling run several times slower, so it
is not used. The cause inside the simulator is not found.

Fix, for now: the loop bench pairs each reference edge with the nearest divider edge, counts reference
edges with none within half a period (missing_divider_edges), takes the phase figure from the others and
fails the run past two. In the transistor-TDC run at tt the edge went missing 3.2 us in, and the last four
windows read 1.7, 8.6, 13.8 and -17.0 ps. The item stays open in signoff/pending.
