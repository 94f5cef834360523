# Bandgap held in a state with its diodes off

The first start-up circuit released once va passed an NMOS threshold. A DC temperature sweep of the bias cell at the typical corner, stepping from -40 C upwards, left vref at 0.19 to 0.31 V between -25 and 65 C. The current-mode core also balances with almost no diode current and all of its current in the two R1 resistors, and va then sits near 0.45 V, above the release threshold.

The start-up now copies the core current into 0.85 R1 and releases only when that voltage turns on an npn13G2, which happens when the core current passes Vbe / (0.85 R1). The state with the diodes off cannot exceed Vbe / R1, and the intended state is 1.45 to 2 times that over temperature. The same sweep, up and down, now gives one curve, 0.5996 to 0.6005 V.
