# Divider bench operating point failed at fast after the CML cell changes

After commit 6fedee3 (HBT hold switches, thick-oxide pair in cmos_to_cml, cascoded reference mirror) the
divider bench stopped at fast before its transient: dynamic and true gmin stepping, source stepping and
ngspice's transient operating point all failed, each ending at the bias core's diode xbias.xqa. tt and
slow converged.

Op-only runs of the fast deck showed no single cause. The old cells converge, but each new cell alone
fails, the new cells without the reference cascode converge, and with a resistor in the cascode's place
they fail again. Larger gmin, a smaller shunt, more stepping and typical-corner guesses for the whole
divider all failed.

Fix in the bench. Started from every node of the converging variant, Newton solves the real deck at
once. That solution is now benches/divider_fast.nodeset, which the deck includes only when vdd is the
fast corner's 1.26 V, so tt and slow start as before. The circuits did not change for this.
