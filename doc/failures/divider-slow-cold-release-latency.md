# First period after a release runs past one cycle at slow and cold

The divider bench at the slow, cold crossing (ss with res, cap and hbt wcs, -40 C, vdd 1.14 V;
`signoff sim signoff/scarlo.toml divider --corner slow --at temp=-40 --at vdd=1.14`, schematic) counts
right once running, but the first period after the modulus 27 release is 28.12 cycles (+1.12), with
28.77 (+0.77) for the modulus 28 release. The datasheet gives -0.1 to +0.9 cycles at slow. The circuits
before the clamp repair give the same (28.79 and 28.14 cycles, commit 4c347fb), and the repaired ones
were run at commit 192cac5.

A hand run of the same deck to 64 ns (the signoff run's own deck with its control section replaced by a
waveform dump) shows the mechanism of the note on the first period at slow. Cell 1's hold switch bases
fall 269 to 271 ps after the hold pin. In the modulus 27 release an oscillator edge came 0.03 cycles after
the bases fell and was missed, so cell 1 started a whole cycle later (its output first fell 3.34 cycles
after the pin, against 2.02 in the other release). Cell 2 took every edge after that.

Open. At slow and cold the error of a release spans about +0.1 to +1.15 cycles, so a release at an
unlucky phase puts the first edge a cycle late. The running count is not affected, and the datasheet's
window holds only at the locked corners.
