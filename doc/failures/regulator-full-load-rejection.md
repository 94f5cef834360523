# Regulator rejection at 20 mA at the slow corner

With the real blocks on vreg and a mirror sink making up 20 mA, the regulator bench (schematic, a version that still had the 20 mA cases) gave 28.6 dB of supply rejection at 1 MHz at the slow corner (ss, 125 C, vdd18 = 1.71 V), below the 30 dB that the regulator must hold from 0 to 20 mA. At the blocks' own load (11.9 mA) the same corner gives 31.6 dB. At 20 mA tt gave 39.7 dB and fast 43.7 dB. Those runs also gave a dropout at 20 mA of 19.8, 26.6 and 15.3 mV at tt, slow and fast. This remains open.

At 20 mA and 1.71 V the pass device has 0.21 V across it, and the rejection falls at 20 dB per decade from about 100 kHz, so the loop gain sets it (unity gain near 11 MHz at slow against 19 MHz at tt). Two causes were tried at that corner, first in a hand deck of the bench at 20.1 mA, which read 26.8 dB before any change.

- The copy's drain sat 11.5 mV above vreg, partly because the servo's mirror load rests 0.28 V away from the servo output and leaves a 2 mV input offset. A mirror load wide enough to remove that offset gave 29.6 dB in the hand deck, and 30.5 dB with the sense divider also trimmed to put the copy's drain at vreg's mid-load value. In the bench, the trimmed version gave 30.2 dB at 20 mA but only 30.0 dB at the blocks' own load, and the untrimmed one 31.0 dB at the blocks' load, both below the 31.6 dB of the unchanged servo. Neither was kept.
- A 30% larger lag-zero resistor raised the mid-band gain and gave 28.3 dB in the hand deck, but the bench's phase margin at the fast corner fell to 43.9 degrees.

The next step is more loop gain at 1 MHz at the slow corner without more at the fast one, for example an error-amplifier tail that grows with temperature, or a pass device with more headroom at 1.71 V.
