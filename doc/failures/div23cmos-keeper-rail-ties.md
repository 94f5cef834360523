# Weak ties on the keeper rails fail the held operating point at tt

While div23_cmos is held, keep_hi and keep_lo are cut from the supplies so that the hold devices meet no
keeper. At fast (hand run of the divider deck at ff, 1.26 V, -40 C, commit e2e2e32) the cut devices' own
channel charge kicked keep_hi to 1.331 V and keep_lo to -0.061 V, and while held keep_lo drifted up to
0.243 V. The stack ties pass a rail's level on to the keeper stack nodes, so these excursions appeared
across the keepers' clock devices (1.37 V gate to source on XLA1FN2 of cell 4).

The first fix put a 40 fF MIM capacitor on each rail and a weak always-on device from each rail to its
supply (0.5 um wide, 4 um long). With the weak devices the divider bench's operating point failed at tt
(a hand run of the tt deck at commit e1e6539: gmin and source stepping failed, then "Timestep too small"
in the bias core's start-up transistor), although fast still converged.

The weak devices were removed and the capacitors kept (commit 3e292ca). The tt deck then converged.
