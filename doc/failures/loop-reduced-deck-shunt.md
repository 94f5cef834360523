# vreg lifted by the reduced deck's shunt

The loop bench took "the regulator's own output" from the reduced deck (regulator, bias, oscillator,
held divider and output buffer), 1.524 V at tt. Solved with nothing holding vreg, the whole IP's
operating point at tt (band 8, code 502) gave 1.4996 V. The bias cell's vref read 0.6092 V in the
reduced deck and 0.5999 V in the whole IP, while its bandgap output vraw read 0.6187 V and 0.5999 V.

Cause: the reduced deck carries `.option rshunt` for its operating point at fast, and at 100 Mohm the
shunt on every node loaded the bandgap's high-impedance nodes and its 225 kohm filter. vreg follows
vref by 2.5, so it sat 24 mV high. This is also why a helper held at 1.526 V on the whole IP carried
13.6 mA at tt (doc/failures/loop-fast-whole-operating-point.md): it fought a regulator that sets 1.50 V.

Fix: the shunt is 10 Gohm. The same operating point then gives vref 0.59997 V and vreg 1.4998 V, within
0.3 mV of the whole IP without a shunt (hand runs of the bench's own deck at tt).

With the weaker shunt the reduced deck's operating point at tt failed from nothing after 7 minutes in
the first loop bench run with it (`signoff sim signoff/scarlo.toml loop --corner tt`, commit cd80607).
It converged in about a minute from the values of a run with a helper holding vreg at 1.5 V, where the
helper carried 0.15 mA, and the bench now always starts that deck from them. In the same run the whole
IP's operating point, solved from the reduced deck's values with nothing on vreg, gave vreg 1.4996 V
against 1.4998 V from the reduced deck, and the transistor runs held 1.5029 V on average before the step.

At fast (band 0, code 539) the reduced deck's operating point with the 10 Gohm shunt failed even with
the helper on vreg, after 7 minutes (`signoff sim signoff/scarlo.toml loop --corner fast`, commit
102bf19). The bench now takes its guesses from the operating point with the 100 Mohm shunt and then
solves the deck with the weaker one from them. In a hand run of those two steps at fast this took 49 s
and gave vreg 1.4984 V and vref 0.5996 V.
