# Regulator supply rejection lost through vref

Once the regulator bench took vref from the bias cell and loaded vreg with the oscillator, the CML divider cells and the output buffer, the rejection at 1 MHz was 28.4 dB at the typical corner, against 37.7 dB on the old bench. The load was not the cause: the same deck with the old 107 ohm rppd load and the blocks fed separately gave 28.8 dB. vref itself carried the ripple, at -34.5 dB from 100 kHz to 10 MHz, and the feedback divider multiplies that by 2.5 at vreg.

Every pmos pair with vref on a gate (error amplifier, copy-drain servo and both window comparators) had its n-well on vdd18, so the ripple reached vref through the wells. Tying one pair's well to its tail at a time showed about the same coupling per unit of gate area in each, so the error amplifier's pair, the largest, carried half of it. The coupling came to about 0.19 pF, which is little against a low-impedance reference. The old bench drove vref from an ideal 0.6 V through 10 kohm, but the bias cell's 225 kohm and 10 pF filter leaves vref high-impedance above about 70 kHz.

Each of those pairs now sits in its own well, tied to its tail, with an estimate of the well's capacitance to the substrate on the tail node. Moving only the error amplifier's well gave 36.7 dB; moving all four brought vref's ripple to -65 dB and the rejection to 39.3 dB at tt (schematic, regulator bench). The phase margin hardly moved (64.6 degrees before, 66.8 after, at tt). With the bench in its final form the rejection at 1 MHz is 39.3, 31.6 and 43.3 dB at tt, slow and fast.
