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

Not fixed yet. Cell 2 needs a full clock from the first edge after the release, for example clamp
levels closer to the running clock's mean, or a retimed release, and the first periods must then be
within one cycle at every corner.
