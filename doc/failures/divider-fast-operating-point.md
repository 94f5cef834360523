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

## Guesses written by a script

The converging variant was never committed, so the file could not be made again, and after the
div23_cmos repair it held guesses for two nodes that are gone (gm_1 in cells 3 and 4) and none for the
new ones or for the kit resistors' thermal nodes. benches/nodesets.py now writes it (see the note on the
regulator bench's operating point at fast for what the script does and checks).

On the present circuits the held deck at fast still finds no operating point from nothing with its own
100 Mohm shunt (gmin and source stepping and the transient operating point all fail), and gmin stepping
fails with 10 Mohm. With 1 Mohm on every node it converges, but with the bias core pulled far off
(vref 0.72 V), from which a direct step to 10 Mohm fails again. In steps of about 1.5 (1, 1.5, 2,
3, 5, 7 and 10 Mohm, and so on up to 100 Mohm) Newton converges at every step, and the deck's own
operating point then solves at once from the last.

The file of commit 6d6e721, written by `make nodesets`, gives vreg 1.4845 V and vref 0.6151 V. The deck's
own shunt and gmin hold vref about 15 mV above the regulator bench's 0.5995 V, as in the old file
(0.6158 V). The script's last step, an operating-point-only run of the deck as signoff builds it at fast,
solved from the file without gmin stepping in 3.3 CPU seconds. The 40-minute transient was not run on
this file. The file must be written again after any change to the divider's cells.
