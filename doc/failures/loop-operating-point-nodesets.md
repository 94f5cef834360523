# The whole IP's operating point failed from its nodesets

After the TDC integrator gained its reset switches, the loop bench stopped at two places. At tt the
transistor run's operating point failed (gmin and source stepping both gave up, every node NaN), and at
slow the first oscillator run did the same. Both decks start from nodesets that the bench takes from an
operating point of the whole IP with the divider held, the PFD and integrator in reset, band 16 and code
512. The transistor run starts with every logic output low instead, and the oscillator runs use other
bands, and from these guesses Newton left the region where it converges.

Each deck converged from nothing: the tt transistor deck's operating point and the slow oscillator deck's
both solved without nodesets (about 30 s each). Taking the nodesets from an operating point with the PFD
released instead failed at tt in the bias cell. The bench now reruns a deck without nodesets when its
operating point fails from them, says so in its output and keeps the first log as NAME_nodesets.log. Any
other ngspice failure still stops the bench.
