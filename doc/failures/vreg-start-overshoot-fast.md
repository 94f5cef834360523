# vreg overshoots to 1.66 V in a fast-corner supply ramp

The start-up bench (`signoff sim signoff/scarlo.toml startup --corner fast`) gives a vreg peak of
1.663 V at 0.96 us, 0.16 V over its final 1.498 V. At tt and slow the peak is 1.500 V and 1.511 V.

Cause. vreg follows 2.5 vref throughout, and vref itself overshoots. During the 1 us ramp at -40 C the
bias cell's core amplifier lags the rising vdd by about 0.2 us, so its mirror gates sit about 130 mV
further on than at the end and vraw reaches 0.91 V while vdd passes 1.07 V. bias_rst shorts the 225 kohm
filter at that time, so vref follows vraw up to 0.671 V, and vreg to 1.661 V, until the core catches up
at about 1.1 us. The regulator's start-up boost and its window comparators refer to the same vref and
cannot catch it.

What it costs. The vco bench repeats its top band with vreg at 1.70 V (fast, commit fba746e). There the
emitter followers' current sinks in vco_core see 1.384 V from drain to source (1.159 V at 1.5 V), above
the 1.32 V rule, and the core HBTs' peak Vce is 1.294 V, 0.11 V under BVCEO's minimum. The divider
bench runs at 1.5 V only, so it does not show the CML cells at the peak.

Fix. The core amplifier lagged because it slews the gate line of every bias mirror (pg) with its own
tail current, and at -40 C the core has no headroom until vdd reaches about 1.0 V, so the amplifier sits
at its rail and must then catch a rising vdd. Its tail is now 40 uA instead of 20 uA, and the input pair
and the pmos mirror are twice as wide, so every device keeps its current density and pg still rests at the
unit bias. The slew doubles and the mirror gates follow vdd about 0.1 us after the core has headroom.
Doubling it again (80 uA) made the bias loop ring at fast, and 60 uA left a 25% undershoot after a
2 uA, 20 ns kick on pg at -40 C, so 40 uA is the largest step kept (5% undershoot there).

| Start-up bench, schematic | tt | slow | fast |
| --- | --- | --- | --- |
| vreg peak (V) | 1.4994 | 1.5078 | 1.5057 |
| vreg at 8 us (V) | 1.4994 | 1.5048 | 1.4980 |
| vref peak (V) | 0.6005 | 0.6025 | 0.6234 |
| vref at 8 us (V) | 0.59987 | 0.60188 | 0.59946 |
| vreg_ok (us) | 1.30 | 1.60 | 0.99 |
| lv_stress_max_v (V) | 1.20 | 1.14 | 1.26 |

These come from `signoff sim signoff/scarlo.toml startup --corner CORNER` on commit 7dc66de, which also
holds the regulator's new lag-zero resistor (commit 7b33109 with the bias change alone gave vreg peaks of
1.4997, 1.5108 and 1.5034 V). vref and vreg at 8 us moved by 0.05 mV or less, and the bias cell draws
20 uA more from vdd. vref still runs 4% over at fast for about 0.1 us, but vdd18 is then too low for the
regulator to follow it, so vreg stays within 0.5% of its final value at every corner. Scaled from the vco
bench's two points (1.159 V at a vreg of 1.5 V, 1.384 V at 1.7 V), the oscillator core's follower sinks
see about 1.17 V at the highest peak. vreg_ok now rises 0.06 us later at slow (1.60 us) and still lies
inside the sequencer's 1.5 us for reset and bias, which ends 2.5 us into this bench.
