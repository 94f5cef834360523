# Oscillator impulse sensitivity lost in the oscillator's own settling

The model bench's first version took the oscillator's impulse sensitivity from one transient at tt:
24 kicks of 10 fC across the tank of band 16 at mid code, 12 cycles apart, starting 40 cycles after
start-up, with a straight line through the zero crossings between kicks. The result did not repeat.
Kicks at the same point of the cycle, one pass of the sweep apart, differed by 0.3 to 0.4 rad/pC on a
first harmonic of about 1 rad/pC, and a single pass looked like two periods of a sine in one cycle.

The oscillator had not settled. Its amplitude still moved between 0.508 and 0.514 V and its period by
about 0.05 ps tens of nanoseconds after start-up, and every kick adds a slow amplitude change of its own.
The straight lines took that drift for phase steps.

The bench now runs the same transient without kicks beside the kicked one and takes each crossing of
the kicked run against the same crossing of the clean run, with its own line either side of a kick. At
tt the sensitivity is then one sine of 1.05 rad/pC, with a mean of 0.006 rad/pC and every other harmonic
under 3% of the first, and kicks at the same phase agree within about 0.05 rad/pC. The clean run doubles
the CPU time of this step, so the kicks now sit 7 cycles apart at 60 steps a cycle.
