# Chain stopped above 3.8 GHz when slow and cold

The divider bench was run once at the slow and cold crossing (ss with res, cap and hbt wcs, -40 C, vdd 1.14 V, vreg 1.455 V) with the top frequency forced to 4.1 GHz. Cells 1 and 2 divided, but cell 3 never toggled and div_clk gave no edge until the bench dropped to 3.4 GHz. A chain-only run at 4.0 GHz showed the cml_to_cmos output (cell 3's clock) jittering by 0.1 oscillator period before cell 3 stopped. At 3.8 GHz the whole bench passed, with periods up to 15 ps away from N times the oscillator period.

The shifter stacks a source follower and a pair, two gate-source drops under the CML low level. With ss devices at -40 C each drop is near 0.65 V, which by hand estimate left about 0.15 V across the pair's tail. Both the followers and the pair were widened from 2 and 3 um to 6 um, which gives back about 0.1 V. The same chain-only run now divides by 27 at 4.0 GHz, and the whole bench at that crossing passes at 4.1 GHz, all 16 periods within 0.011 oscillator periods of their word.
