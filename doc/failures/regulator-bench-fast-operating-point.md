# Regulator bench operating point failed at fast

At commit 3bc60c2 the regulator bench stopped at fast before any analysis. Dynamic and true gmin
stepping, source stepping and the transient operating point all failed, ending at the bias core's diode
xbias.xqa, which is where the divider bench stopped at fast too (see the note on the divider bench's
operating point at fast). Every later analysis then failed on the same point, and one run took over 20
CPU minutes to do so. tt and slow converged as before. Node guesses for the bias core, vref and vreg
alone did not help.

Fix in the bench. With a 100 Mohm shunt on every node the fast deck converges in 20 s, with vref 10 mV
high. Started from every node of that solution, Newton solves the real deck in about 2 s (vref 0.59949
V, vreg 1.49822 V, the values of the datasheet's earlier fast run). That solution is
benches/regulator_fast.nodeset, included only when vdd is the fast corner's 1.26 V. It was written on
the circuits of the full-load rejection fix and must be made again if the blocks on vreg change much.

Still failing. The dropout sweep fails at its first point (vdd18 = 1.89 V) although the operating point
at the same supply solves from the guesses, so ngspice's DC sweep evidently starts without them. The
bench prints no dropout at fast and ends in error there. Single operating points in a bisection over
vdd18 solved at 1.78 and 1.725 V from the same guesses but failed at 1.67 V, closer to dropout, so that
was not kept either. At the blocks' load and at 20 mA the fast corner's dropout is therefore not
measured on the current circuits (11.6 mV at the blocks' own load in the earlier fast run). With no load
the same sweep converges.
