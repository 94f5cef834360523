# Loop bench stopped in its preset at fast

In a local run of .ci/run the loop bench at the fast corner stopped in its third oscillator run (band 8,
code 384): the reduced deck's operating point failed gmin stepping, source stepping and the transient
operating point, both from the nodesets of band 16, code 512 and without them. A hand run of the same deck
converged with a 100 Mohm shunt on every node and gave 3.6897 GHz, which with 3.7030 GHz at code 512 is a
plausible gain.

Fix: the reduced deck carries the same 100 Mohm shunt (`.option rshunt=1e8`) as the settling deck. With it
the fast preset converged (band 8, code 510, 106.3 kHz/LSB, `signoff sim ... loop --corner fast`), and at
tt one oscillator run's operating point then failed from the nodesets and converged without them.
