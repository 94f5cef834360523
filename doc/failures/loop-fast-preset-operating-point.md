# Loop bench stopped in its preset at fast

In a local run of .ci/run the loop bench at the fast corner stopped in its third oscillator run (band 8,
code 384): the reduced deck's operating point failed gmin stepping, source stepping and the transient
operating point, both from the nodesets of band 16, code 512 and without them. A hand run of the same deck
converged with a 100 Mohm shunt on every node and gave 3.6897 GHz, which with 3.7030 GHz at code 512 is a
plausible gain.

Not fixed yet: the shunt is to go into the reduced oscillator deck, as it went into the settling deck, and
the bench then needs a run at every corner. lock_corners, lock_corners_count, lock_corners_sign and
model_agreement have no fast figure until then.
