# Held divider not settled 1.5 ns after a word change

With the program latch in, the divider bench (`signoff sim signoff/scarlo.toml divider --corner tt`) gave
a first period of 19.15 oscillator cycles after the hold with f4 low, for modulus 27 (27.15 before the
latch, in the same bench at the commit before). The bench changed the held word from 28 to 27 only
1.5 ns before that release.

Cause. Read from the waveforms of both versions: the word change moves cell 2's forced state (p1 rises),
so cell 2's output f3 rises about 1 ns later, inside the hold. Cell 3, clocked by f3, opens its slave
while its master is still being forced to p2 through a three-high stack, so its output f4 rises for about
0.4 ns before the hold wins. Without the latch that glitch ended 0.12 ns after the release; the latch adds
about 0.16 ns from p to the cells, and the glitch then ended 0.3 ns after the release, where cell 4 took
it as a clock edge and its output fell: one f4 period, 8 cycles, was lost.

Fix. The held chain needs about 2 ns after a word change before the release. The sequencer never
releases the hold on the reference edge that changes a held word (acquisition waits three reference
cycles, a bypass apply at least one), so the bench now changes the word one reference cycle (8 ns)
before each release, which is what the logic does; the datasheet states the constraint. Nothing in the
circuit changed for this.

With the word changed 8 ns before each release and the latch in, the first periods after the holds are
27.74 and 26.75 cycles at tt and 27.73 and 26.55 at fast, for moduli 28 and 27 (hand runs of the divider
bench).
