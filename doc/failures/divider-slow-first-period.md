# First period after a hold release is long at slow

With the circuits of commit 6fedee3 the divider bench's operating point converges at slow and the run
goes through both holds and the 27/28 sequence (`signoff sim signoff/scarlo.toml divider --corner slow`,
schematic). The running chain counts right: seven periods checked, no count error, the worst 0.037
oscillator cycles from its word. The first periods after the releases do not.

| Hold | Modulus | First period | Error |
| --- | --- | --- | --- |
| f4 and f5 high | 28 | 29.15 cycles | +1.15 |
| f4 and f5 low | 27 | 29.62 cycles | +2.62 |

At tt the same bench gives 27.74 and 26.74 cycles (-0.26 both), as before the change.

Cause, from the waveforms of a hand run of the same deck. The hold switch bases fall 267 to 287 ps after
the hold pin at slow. Cell 2's clock is cell 1's output through the coupling capacitors, and while held
its gates are clamped to vcm +- 0.18 V. In the first cycles after the release the clock differential at
cell 2 is only 0.1 to 0.15 V, so its latches regenerate weakly: for about 1.5 cycles a1 and a1n sit only
0.19 V apart. After the second release f3 then makes a first swing that takes the cml_to_cmos output
only down to 0.97 V, cell 3 misses that edge, and f3's first full rise comes 9.5 cycles after the
release instead of about 5.

## Clamp levels

The clamp levels were symmetric about vcm, but the held cell 1 is not. Its output sits at its static
levels (f2_p at vreg, f2_n 0.45 V below it at slow), while the running output centres about 0.18 V
below vreg. The coupling capacitors therefore held the right charge on the ckp side and about 0.09 V
too little on the ckn side. After a release the clock at cell 2 ran from -0.23 to +0.12 V instead of
about +-0.18 V, and it took several of the 4.7 ns time constants to recentre. In the high half of the
first cycles the master latch of cell 2 was barely opaque, its stored state decayed from 0.45 to
0.19 V, and the first toggle after the second release was a glitch.

vcm_lo now lies further from vcm than vcm_hi (5.7 and 4.0 kohm instead of 3.6 kohm each, vcm
unchanged), so the held charge matches the running one on both sides. The hand run of the slow deck
then gave a clock of about +0.16 / -0.18 V from the first edge, and 27.59 cycles for modulus 27
(+0.59). Modulus 28 stayed at 29.12 (+1.12).

## Release latency

The remaining error is latency, not a lost edge. The hold switch bases fall below 0.75 V about 0.96
oscillator cycles after the hold pin at slow, and the first oscillator edge that the released cell 1
takes is the first one after that. In the modulus 28 release an oscillator edge came 0.02 cycles
after the bases fell and was missed, so the chain started a whole cycle later (+1.03 to +1.12),
while in the modulus 27 release the next edge was half a cycle away (+0.51 to +0.59). The error at
one corner therefore spans one cycle with the release phase, and its centre is set by the release
latency and by the cml_to_cmos delay to div_clk (about 430 ps at slow).

Twice the width in the thick-oxide base drivers brought the bases down 30 ps sooner (commit e2e2e32).
A local hold buffer in div23_cml, which took the twelve NAND inputs off the hold pin, made it worse:
the pin then fell sooner, the NANDs later, and the bases fell 370 ps after the pin (+1.32 and +0.79).
It was not kept.

The cml_to_cmos reference now runs at 30 uA instead of 25 uA (commit da4f176), which brings div_clk
about 25 ps sooner after cell 2's mod_out at slow (433 ps before). The hand run of the slow deck then
gave 28.93 and 27.41 cycles (+0.93 and +0.41). 35 uA gave +0.86 and +0.34, but the same step moves the
fast corner's first periods earlier too, and they were already at -0.52 and -0.84 with 25 uA, so the
smaller step was kept.

Note that the window is narrow at both ends. At slow the latency puts the error of a release between
about -0.1 and +0.9 cycles, depending on where the oscillator edge falls, and at fast between about
-1.1 and -0.1 cycles. A release at an unlucky phase at fast can therefore still come slightly more than
a cycle early. The two releases of the bench are inside one cycle at every corner. The runs on the
final circuits are listed below.

| Corner | Modulus 28 | Modulus 27 | Count errors |
| --- | --- | --- | --- |
| slow | 28.92 cycles (+0.92) | 27.41 cycles (+0.41) | 0 of 7 periods |
| tt | 27.54 cycles (-0.46) | 26.55 cycles (-0.45) | 0 of 7 periods |
| fast | 27.40 cycles (-0.60) | 26.07 cycles (-0.93) | 0 of 8 periods |

Divider bench, schematic, `signoff sim signoff/scarlo.toml divider --corner CORNER` at commit 3e292ca.

