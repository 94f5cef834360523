# Regulator bench operating points with the real loads

With the real blocks on vreg and the divider running, the dropout sweep at the fast corner stopped at its second point (vdd18 = 1.898 V). Newton, gmin stepping, source stepping and the transient operating point all failed, and ngspice named the bias cell's HBT. The operating point before it had needed gmin stepping as well.

The CML divider cells take their clocks through coupling capacitors, so at DC both clock switches of every latch are half on and each latch rests at its metastable point. A 2 mV step on vdd18 was enough to throw Newton off there. The same state starves the tails of drain voltage, and the two cells drew about 0.4 mA less than with their latches resolved. Currents into the clock inputs held the latches in one state, but only pushed into ckp and drawn from ckn together, since either alone moved the shared clock bias (the load at tt fell to 11.2 mA). Even then the operating points still failed at the slow and fast corners once the divider cells had changed. The bench now holds the divider, whose CML latches each store a set level with the whole tail on while held, and injects nothing.

Operating points solved after other analyses of the same run also failed now and then, while the first one of a run did not, so the bench resets the circuit before every analysis after the first.

A second set of cases at 20 mA, with a mirror sink making up the difference, could not be kept. With the mirror fed from an ideal current source its diode gate was driven far out of range in the first Newton steps, and fed through 100 kohm its operating point still failed at the slow corner after a reset. The bench leaves those cases out. Their figures from runs that converged are in the note on the regulator's rejection at 20 mA.
