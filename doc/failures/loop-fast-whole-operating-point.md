# Whole-IP operating point at fast

The loop bench's transistor runs start from the whole IP's operating point at the preset, solved with a
helper source on vreg. At fast (band 8, code 514) that operating point failed in three of four recent runs,
each after 10 to 13 minutes of dynamic gmin, true gmin and source stepping and the transient operating
point: twice with the helper at 1.5 V, as at the other corners, and once with the helper at the
regulator's own output (1.526 V). The same deck with the helper at 1.5 V converged once, in a hand run,
and the run then went on to its figures. Every failing log carries the kit's note that the temperature
limiting function received NaN.

With the helper at the regulator's own output the operating point also converged at tt and slow, but the
helper then carried 13.6 and 9.6 mA, and at slow both transistor runs gave only two divider edges. The
helper at 1.5 V carries 0.3 mA at tt and 3.2 mA at slow, so the bench keeps it and tries the other only
when it fails.

Fix: the whole IP's operating point starts from the reduced deck's solution, with the node names mapped
into the top level, as nodesets. At fast it then converged in 3 minutes with the helper at 1.5 V carrying
1.4 mA (hand run of that operating point alone); solving from nothing stays as the fallback. The bench
with this start has not yet run whole at any corner.
