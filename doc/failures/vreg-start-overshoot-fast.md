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

Not fixed yet. The bias cell must keep vraw from running ahead of its loop while vdd ramps, for example
by holding the filter short until the core's amplifier is in regulation, or vreg needs a soft start that
does not push vreg_ok past the sequencer's budget.
