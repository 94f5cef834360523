# Tuning DAC not monotonic at mid-scale under mismatch

The binary tuning DAC was a 10-bit R-2R ladder of rppd units (1 x 38 um), with its output taken from the bit 9 end. With the kit's mismatch models, 30 seeded samples of the tune_dac bench at tt (seeds 1 to 30, the same deck on that ladder, run by hand) gave a 511 to 512 step of 0.44 LSB mean and 1.45 LSB sigma, a worst DNL of 4.0 LSB, and a negative step somewhere in 15 of the 30 samples. A gain-trim step of 8 codes across code 512 then reads the oscillator gain wrong by 18% for one sigma. The MSB step compares one 2R leg with the whole rest of the ladder, so the unit mismatch (about 0.29% a unit, sheet and width terms together) is weighted by about half of the full scale.

The top four bits are now thermometer-coded. Fifteen equal segment legs (2R each) and the binary half (a 6-bit R-2R ladder plus one series R) meet at one node, so each segment is worth 64 LSB and a major carry only compares one segment with the binary half. The decoder is static CMOS on vdd inside the cell, and tune[9:0] stays binary. The output divider was rescaled for the lower source resistance (1.25 kohm instead of 10 kohm), so the range and the pole are those of the binary ladder: 42.5 to 489.2 mV and 29.7 MHz at tt.

With the same 30 seeds the segmented DAC gives a mid-scale step of 0.98 LSB mean and 0.16 LSB sigma, a worst DNL of 0.60 LSB (seed 27) and a smallest step of 0.61 LSB (seed 14), so every sample is monotonic. The largest mid-scale step (1.51 LSB) and the largest INL (1.01 LSB) are both in seed 21. The resistor area grew from 31 to 50 units, and the cell grows from about 5000 to about 7600 um2 by an estimate from the device sizes (units at a 2 um pitch with dummies, the 30 x 30 um MIM, 2.4 mm of MOS width against 0.96 mm), before layout.
