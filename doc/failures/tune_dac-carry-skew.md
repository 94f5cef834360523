# Segment legs switching 106 ps after the binary legs

The thermometer decoder of the segmented tuning DAC was first built from minimum-size gates (1 um NMOS, 2 um PMOS and their stacked equivalents), the same as the delay inverters on the binary bits. In the tune_dac bench's 511 to 512 step at tt, segment leg 8 crossed half of vdd 106 ps after binary leg 5 (carry_skew_ps). The predecoder output h2 drives eight AOI inputs, about 80 fF, from a minimum inverter, and that stage set the delay.

The predecoder gates are now three times and the top-bit input inverters twice the minimum size. The skew is now 9 ps at tt, 31 ps at slow and 19 ps at fast, and the glitch outside the 1 LSB step on vtune is 0.02 LSB or less at all three. For comparison, the earlier binary ladder in the same step gave a skew of -75 ps between its bit 9 and bit 8 legs and a 14 LSB glitch at tt, because its MSB leg carries 512 LSB.
