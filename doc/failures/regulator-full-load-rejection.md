# Regulator rejection at 20 mA at the slow corner

With the real blocks on vreg and a mirror sink making up 20 mA, the regulator bench (schematic, a version that still had the 20 mA cases) gave 28.6 dB of supply rejection at 1 MHz at the slow corner (ss, 125 C, vdd18 = 1.71 V), below the 30 dB that the regulator must hold from 0 to 20 mA. At the blocks' own load (11.9 mA) the same corner gave 31.6 dB. At 20 mA tt gave 39.7 dB and fast 43.7 dB.

At 20 mA and 1.71 V the pass device has 0.21 V across it, and the rejection falls at 20 dB per decade from about 100 kHz, so the loop gain sets it (unity gain near 11 MHz at slow against 19 MHz at tt). Two changes were tried first, in a hand deck of the bench at 20.1 mA, which read 26.8 dB before any change.

- The copy's drain sat 11.5 mV above vreg, partly because the servo's mirror load rests 0.28 V away from the servo output and leaves a 2 mV input offset. A mirror load wide enough to remove that offset gave 29.6 dB in the hand deck, and 30.5 dB with the sense divider also trimmed to put the copy's drain at vreg's mid-load value. In the bench, the trimmed version gave 30.2 dB at 20 mA but only 30.0 dB at the blocks' own load, and the untrimmed one 31.0 dB at the blocks' load, both below the 31.6 dB of the unchanged servo. Neither was kept.
- A 30% larger lag-zero resistor raised the mid-band gain and gave 28.3 dB in the hand deck, but the bench's phase margin at the fast corner fell to 43.9 degrees.

## Fix

The lag-zero resistor Rz is now silicided poly (rsil, +3100 ppm/K) instead of rppd, and 30% larger at 27 C (6.5 kohm). Its value then follows the temperature the way the loop needs: at 125 C it is about 1.3 times its 27 C value and raises the mid-band gain where the pass device has least headroom, and at -40 C it is about 0.8 times and lowers the gain where the phase margin is thinnest. In a reduced copy of the bench, rsil at the old 5 kohm gave 30.0 dB at slow and 20 mA, and 1.2 and 1.4 times that gave 31.1 and 32.1 dB. At 1.4 times the phase margin at tt and fast fell to 50 degrees, so 1.3 times was kept.

The bench now runs every analysis at the blocks' own load, at 20 mA (an ideal sink makes up the difference, since a mirror sink's operating point failed at slow) and at no load (the same source feeds the blocks' whole current). Figures of `signoff sim signoff/scarlo.toml regulator --corner CORNER` on the circuits of commit 7dc66de with the bench that adds the no-load case, schematic:

| Load | Figure | tt | slow | fast |
| --- | --- | --- | --- | --- |
| blocks (13.5 / 12.1 / 15.1 mA) | rejection at 1 MHz (dB) | 40.7 | 34.8 | 43.1 |
| | unity gain (MHz), phase margin (degrees) | 23.3, 55.8 | 16.9, 64.7 | 27.2, 55.6 |
| | dropout (mV) | 13.4 | 15.8 | not measured |
| 20 mA | rejection at 1 MHz (dB) | 41.0 | 31.6 | 43.5 |
| | unity gain (MHz), phase margin (degrees) | 28.1, 53.9 | 19.3, 70.0 | 31.6, 53.5 |
| | dropout (mV) | 19.9 | 26.6 | not measured |
| none (0.05 to 0.07 mA left) | rejection at 1 MHz (dB) | 24.2 | 23.1 | 25.4 |
| | unity gain (MHz), phase margin (degrees) | 0.86, 111 | 0.39, 123 | 1.18, 104 |
| | vreg (V) | 1.510 | 1.520 | 1.507 |

vref and vreg at the blocks' load moved by 0.1 mV or less (slow 0.60175 and 1.5047 V against 0.60179 and 1.5048 V). At fast the dropout sweep fails at the blocks' load and at 20 mA and converges only at no load (see the note on the regulator bench's operating point at fast).

## Still open at no load

With no load the pass device carries only the 200 uA bleed, the driver runs at under 10 uA, the loop's unity gain falls below 1 MHz (0.39 MHz at slow) and the rejection at 1 MHz is 23 to 24 dB, under the 30 dB. The loop's low gain also leaves vreg 10 to 15 mV high. In a hand deck of the slow bench, a bleed of 1 mA gave 28.2 dB at no load and one of 2 mA gave 31.0 dB, but the 2 mA bleed also lowers vreg at the blocks' load by 0.9 mV at slow, which the other benches' fits do not allow, and costs 3.2 mW, so it was not taken. A larger bleed with the divider trimmed back, or a driver bias that does not fall with the load, are the next things to try.
