# Segment boundaries short by 0.06 LSB

The first segmented tuning DAC took the binary half from node5 of its 6-bit ladder through one unit resistor, nominally the same 2R as a segment leg. At the typical corner every segment boundary stepped 0.94 LSB (mid_step_lsb 0.9426 on the tune_dac bench), so each segment was worth about 0.1% less than the binary half it replaces.

The ladder's legs each carry a 28 ohm switch, so its Thevenin resistance at node5 is about R plus half a switch, while a segment leg is 2R plus a whole switch. The binary half was therefore about 14 ohm low against a 20 kohm leg, and the extra conductance is weighted by 64 LSB at every boundary.

The series resistor from node5 is now 38.07 um long instead of 38 um, about 18 ohm more. The boundary steps are now 0.998, 1.000 and 1.003 LSB at codes 256, 512 and 768 at tt, and the worst DNL is 0.029 LSB at tt, 0.035 at slow and 0.031 at fast.
