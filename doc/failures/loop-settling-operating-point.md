# Settling run stuck in reset

After the tuning DAC gained its decoder and the TDC its overload clamp, the settling run gave no divider
edge at all and the bench stopped with "the divider gave no edges after the loop closed". The deck's
operating point failed gmin and source stepping, and the fallback that ngspice then takes left the XSPICE
sources unset: rst_n read unknown for the whole run, so the logic never left reset and never released the
behavioural divider. The same logic library released the divider at 28 ns in a deck with ideal clocks.

Fix: the settling deck sets a 100 Mohm shunt on every node (`.option rshunt=1e8`), with which its
operating point converges and rst_n follows its stimulus. Against the integrator's 0.64 pF the shunt is a
64 us time constant, far longer than a reference cycle.
