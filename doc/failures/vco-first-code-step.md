# Low slope at the first tuning code

Every full band in the typical run of the vco bench showed a slope about 19% low between codes 0 and 32, which alone pushed slope_ratio_400 to 1.24. Moving vtune 20 mV away from 0 V did not change it. The first code of each band ran with its time step taken from a guess 8% above the band frequency, and the later codes from the frequency just measured. Trapezoidal integration at 50 steps a cycle pulls the frequency down by about 0.13%, so the extra steps of the first run raised its frequency by about 0.7 MHz against its neighbour.

The bench now makes a sizing run of the first code and measures every code with a step taken from a measured frequency, and it rejects a run whose steps a cycle fall outside 49 to 52.5.
