# A behavioural oscillator edge went missing

In an early settling run (typical corner, a behavioural stand-in for the TDC that is not kept) one divider
period came out at 60 oscillator cycles: XSPICE's d_osc model, which stands for the oscillator in the
settling run, dropped an output event where the analog solver had cut its time step to a fraction of a
picosecond. The divider then counted two periods as one and the phase offsets slipped by a whole cycle.
Forcing an analog time point at every oscillator edge (a bridge to an analog node) removed the loss in
that run, but it made the settling run several times slower, so it is not used.

Fix: the loop bench checks every divider period of the settling run against 27 to 31 oscillator cycles
(with half a cycle of margin) and fails the run if one is outside, so a lost edge can never pass as a
phase error.
