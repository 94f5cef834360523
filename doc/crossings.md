# Crossings

The locked corners pair slow process with 125 C and fast process with -40 C, each at its own supply
(1.14 V at slow, 1.26 V at fast). The specification also asks for each block's shortest bench to be
run once, outside CI, at the crossings its ranges allow. We use two of them:

| Crossing | Process and passives | Temperature | vdd |
| --- | --- | --- | --- |
| slow, cold | the slow corner's (ss, res, cap and hbt wcs) | -40 C | 1.14 V |
| fast, hot | the fast corner's (ff, res, cap and hbt bcs) | 125 C | 1.14 V |

`signoff sim` sets temperature and supply on a corner with `--at`, and keeps the corner's model
sections, so each crossing is one command. vreg stays at the bench's own 1.5 V source. Passives
against transistors (the third kind the specification names) is not covered here.

## Results

Every figure is from the schematic. The divider bench holds the chain twice, releases it with modulus
28 and then 27, and counts the periods of the 27/28 sequence after the second release. A count error is
a period whose oscillator count differs from the word in force by more than half a cycle.

| Block | Crossing | Command | Result | Commit |
| --- | --- | --- | --- | --- |
| divider | slow, cold | `signoff sim signoff/scarlo.toml divider --corner slow --at temp=-40 --at vdd=1.14` | counts right, first edge after a release up to 1.12 cycles late | 192cac5 |
| divider | fast, hot | `signoff sim signoff/scarlo.toml divider --corner fast --at temp=125 --at vdd=1.14` | fails, cell 2 loses its first clock edge after one release | 192cac5 |
| divider | slow, cold | the same, on the circuits before the clamp repair | counts right, first edge after a release up to 1.14 cycles late | 4c347fb |
| divider | fast, hot | the same, on the circuits before the clamp repair | no operating point | 4c347fb |

The figures of these runs follow. The first periods are in oscillator cycles, with their error
against the modulus in parentheses. BVCEO is 1.4 V and BVCBO 3.8 V at least.

| Crossing | Commit | Count errors | First period, modulus 28 | First period, modulus 27 | Largest sg13_lv voltage | Largest HBT Vce | Largest HBT Vcb | CPU minutes |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| slow, cold | 192cac5 | 0 of 7 | 28.77 (+0.77) | 28.12 (+1.12) | 1.256 V, XLA1OP of div23_cmos cell 4 | 1.339 V, output buffer XQP | 1.749 V, XKB3C of cell 1 | 25.0 |
| fast, hot | 192cac5 | 0 of 8 | 29.36 (+1.36) | 26.86 (-0.14) | 1.222 V, XHA1P1 of div23_cmos cell 3 | 1.186 V, XKA2S of cell 1 | 1.713 V, XKB3C of cell 1 | 11.5 |
| slow, cold | 4c347fb | 0 of 7 | 28.79 (+0.79) | 28.14 (+1.14) | 1.256 V, XLA1OP of div23_cmos cell 4 | not printed | not printed | 21.5 |

At the slow, cold crossing the running chain counts right, on the old circuits as on the new. The
first edge after a release comes later than at the slow corner (up to +1.12 cycles against the
datasheet's -0.1 to +0.9), and within 0.02 cycles of that on the old circuits, so the clamp repair
does not cause it. It is the release latency described in the failure note on the first period at
slow, not a lost edge (see the note on the release latency at slow and cold).

At the fast, hot crossing the held clock of cell 2 does not match the running one (the clamp levels
were tuned at slow), and cell 2 misses f2's first rising edge after the modulus 28 release. That is
open, and the failure note on cell 2's first clock edge at fast and hot gives the waveforms. The
output buffer's XQP comes within 0.061 V of BVCEO at the slow, cold crossing, which is the smallest
HBT margin of all runs.

The clamp repair of 192cac5 is held back (doc/failures/div23cml-clamp-settling.md), so the product's
divider is the one of 4c347fb. At the slow, cold crossing that divider gave the same result (the 4c347fb
row above); at the fast, hot crossing its bench found no operating point, so that crossing is open for it.
