# Start-up run of the oscillator and divider stopped at the fast corner

The start-up bench of bias, regulator, oscillator and divider stopped at the fast corner 0.79 us into
its supply ramp, with a time step of 2.5e-23 s in XQP1 of the first CML divider cell. At that moment vdd
was 0.99 V and vreg 1.0 V, the cell's program input p sat at vreg while the collector of XQP1 was at
0.35 V and its emitter at 0.15 V, so the transistor was deep in saturation.

Switching off self-heating on the XQP1 and XQP2 pair (selft=0) did not move the failure: the run stopped at
the same time on the same device. Worse, the loop bench's operating point of the whole IP then failed at
every corner in the bias cell, so that change was reverted. The bench now integrates with Gear's method and sets no largest step. Whether that carries it through the
ramp is not known yet: those runs had not finished when this note was written.
