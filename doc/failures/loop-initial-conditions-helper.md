# Initial conditions taken from the helper's operating point

The first release runs (reduced deck with the logic, from reset to the divider's first edge) ran 20.8 MHz
below the channel at tt and 23.7 MHz below at fast before the release, although the same band and code had
measured on the channel in the preset's oscillator runs. A run with more probes showed vreg climbing from
1.52 V to 1.69 V over the first 7 ns at tt while vtune, the band and the tuning bits sat at the preset.

The initial conditions came from the operating point that the bench solves with a helper source holding
vreg at 1.5 V through 1 ohm. Against the regulator, which sets vreg a little higher, that operating point
has the regulator's amplifier saturated, and the run started from that state. The preset's own oscillator
runs start from their deck's true operating point (the helper's values only as nodesets), so they were
not affected. The transistor runs took their initial conditions the same way, which may explain the
frequency drift of 1.3 MHz before the release in the earlier tt runs.

Fix: a deck whose operating point becomes initial conditions is solved with the helper at the regulator's
own output, read from the initial solution of one of the preset's oscillator runs (1.524 V at tt, 1.526 V
at fast), where it carries almost no current; the bench prints that current. Solving those decks a second
time without the helper, from the first solution as nodesets, was tried first: it converged for the
reduced deck in one tt run and failed in the next, and failed for the whole IP at tt after 12 minutes.
