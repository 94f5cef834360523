# Regulator bench operating point failed at fast

At commit 3bc60c2 the regulator bench stopped at fast before any analysis. Dynamic and true gmin
stepping, source stepping and the transient operating point all failed, ending at the bias core's diode
xbias.xqa, which is where the divider bench stopped at fast too (see the note on the divider bench's
operating point at fast). Every later analysis then failed on the same point, and one run took over 20
CPU minutes to do so. tt and slow converged as before. Node guesses for the bias core, vref and vreg
alone did not help.

With a 100 Mohm shunt on every node the fast deck converged in 20 s, with vref 10 mV high, and started
from every node of that solution Newton solved the real deck in about 2 s. That solution became
benches/regulator_fast.nodeset, which the deck includes only when vdd is the fast corner's 1.26 V.

## Stale guesses

No committed script wrote the file, and it was not made again when div23_cmos changed. It then held
guesses for two nodes that the cell no longer has (gm_1 in cells 3 and 4), which ngspice skips with a
warning that no bench reads, and none for the new stack node MB_0 or the keeper capacitors' inner
nodes. In the design review (Review of the sound proof) the bench found no operating point at fast on
these circuits and ended in "timestep too small" after 16.6 CPU minutes.

## Fix: guesses written by a script

benches/nodesets.py now writes the file. It builds the bench's deck as signoff simulates it at the
corner (kit models, corner, vdd, vdd18 and temperature from the corner's header, the cells from its
netlist), with the deck's control blocks, analyses and own guess file taken out. It solves the
operating point with a shunt on every node, stepped from 1 Mohm to 100 Mohm in factors of about 1.5
with each solve started from the one before, then the deck's own operating point from every node of
the last. The result is written with the script named in its first line, checked, and solved from once
more before it replaces the committed file.

The check loads the deck with the file in ngspice and fails on any guess for a node that the deck does
not have. It also fails on a line that is not a comment or `.nodeset v(NODE)=NUMBER`, on a second guess
for one node and on a file whose first line does not name the script. tests/test_nodesets.py holds it
to known answers on a small deck. The check does not notice a node that has no guess, so the files
must be written again after any change to a circuit that the benches load.

| Command | Result |
| --- | --- |
| `make nodesets` | writes benches/regulator_fast.nodeset and benches/divider_fast.nodeset |
| `make nodesets NODESETS=check` | fails if either committed file guesses a node that its deck does not have |

For the files of commit 6d6e721 the regulator's took 141 CPU seconds for the 13 shunted solves and
3 s for the deck's own, and the divider's 50 s and 3 s. The whole target took 3.5 minutes. From the new
file Newton solves the fast deck without gmin stepping (vref 0.59949 V, vreg 1.49822 V).

## Dropout at fast

The dropout sweep from vdd18 = 1.89 V downwards failed at its second or third point (1.886 or
1.882 V) at every load, although its first point and the operating point at 1.89 V solved. There Newton
from the point before and all of ngspice's fallbacks failed, at the bias core's diode xbias.xqa again.
Raising the sweep's iteration limit (itl2) to 200 did not help. The bench now sweeps upwards, from
1.45 V to the supply, takes 99% of vreg from the operating point at the supply and reads the crossing
nearest the top. This converges at the blocks' load and at 20 mA.

Still open at no load. The upward sweep fails at 1.458 V (its third point), and in a hand run with
2 mV steps gmin and source stepping failed in the same way (that run was stopped there). So
`dropout_mv_zero` is missing at fast and the run ends in error. signoff then reports the whole fast
run as failed, though every other figure is in its log.

## Figures

`signoff sim signoff/scarlo.toml regulator --corner CORNER` at commit f7ebfbf, schematic, with the
blocks' load (13.5 mA at tt, 12.1 mA at slow, 15.1 mA at fast), 20 mA and no load:

| Figure | tt | slow | fast |
| --- | --- | --- | --- |
| vref, vreg (V) | 0.5999, 1.4996 | 0.60175, 1.5047 | 0.59949, 1.49822 |
| rejection at 1 MHz, blocks / 20 mA / none (dB) | 40.68 / 41.03 / 24.22 | 34.84 / 31.64 / 23.09 | 43.10 / 43.46 / 25.43 |
| unity gain, blocks / 20 mA / none (MHz) | 23.28 / 28.08 / 0.86 | 16.90 / 19.34 / 0.39 | 27.17 / 31.62 / 1.18 |
| phase margin, blocks / 20 mA / none (degrees) | 55.8 / 53.9 / 111.2 | 64.7 / 70.0 / 123.5 | 55.6 / 53.5 / 104.1 |
| dropout, blocks / 20 mA / none (mV) | 13.41 / 19.86 / 0.24 | 15.79 / 26.61 / 0.30 | 11.60 / 15.27 / failed |

At tt every figure but the dropout is unchanged from the downward sweep, and the dropout moved by
0.02 mV or less because the sweep's points now fall 2 mV apart from the old ones. slow matches the
figures of the note on the full-load rejection fix. The upward sweep costs more: the bench took 4.8 CPU
minutes at tt, against about 2 before, 4.4 at slow and 9.0 at fast.
