# Tuning DAC not monotonic at the MSB

The first tune_dac drove each 20 kohm leg from an inverter of 2 um NMOS and 5 um PMOS. An operating-point sweep of tune_dac alone at the typical corner gave 0.22353 V at code 511 and 0.22106 V at code 512, a step of minus 5.7 LSB. The PMOS pull-up had about 60 ohm more on-resistance than the NMOS pull-down, and at the MSB that difference is weighted by half of vdd.

The legs are now driven by 24 um NMOS and 67 um PMOS (about 28 ohm, with the P to N ratio chosen for the typical, slow and fast corners together), and the termination has a matching NMOS. The same sweep now gives a step of +0.5 LSB at tt, +0.4 LSB at slow and +0.6 LSB at fast.
