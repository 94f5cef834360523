# Saturated start-up detector stopped the whole IP's transient

With every block connected, the transient stopped at its first time step (5e-14 s) with "Timestep too
small" in the bias cell's start-up sense transistor, although the cell on its own and the start-up bench
ran (typical corner, loop bench's oscillator deck). The sense HBT pulled its collector down against a
pull-up of under 1 uA, so it sat in deep saturation with 0.79 V across its base-collector junction, and
with the other blocks' stiffness added Newton's method no longer converged there.

Fix: the detector now works into a PMOS diode and a 36 kohm emitter resistor, which limit it to 3 to 8 uA
with 0.2 to 0.6 V across it over the corners; a PMOS copy against a weak sink and an inverter drive the
start-up pull-down as before. The full deck then runs from its operating point at the typical corner.
