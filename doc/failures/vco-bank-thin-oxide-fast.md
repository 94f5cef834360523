# Varactor and bank switches above 1.32 V at fast

The vco bench's stress runs (`signoff sim signoff/scarlo.toml vco --corner fast`, commit fba746e,
schematic) found two groups of sg13_lv devices in vco_bank above the 1.32 V that SCARLO allows across the
thin oxide. Every other device of the oscillator stays under it, and at tt and slow the bank's worst
device reads 1.242 V and 1.171 V.

| Device | Where | Largest voltage | Across |
| --- | --- | --- | --- |
| xvar_p3, xvar_n3 | band 31, code 0 | 1.351 V | gate to channel |
| xswitch3 to xswitch0 | band 16, code 1023 | 1.328 to 1.334 V | gate to source |

Cause. Both gates hang from vdd, which is 1.26 V at fast. Unit 3's gate sits at 0.845 vdd (1.064 V)
plus about 0.33 V of tank swing coupled through its MIM, over a channel held at vtune, which is 44 mV
at code 0. A closed switch has its gate at vdd and its source and drain at 0 V with about 70 mV of swing
left on them.

Not fixed yet. Both go away with the tuning reference planned for R6.10 and R6.14: the varactor biases
hung from a fixed vtref of about 1.05 V take 50 mV off unit 3 at fast, and switch gates driven from the
same quiet rail instead of vdd leave about 0.2 V of margin. Lowering unit 3's bias or its coupling
capacitor here alone would move the tuning curves that the vco bench's own bias ladder stands in for.
