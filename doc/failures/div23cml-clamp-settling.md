# Held clock of cell 2 settled slowly, and wider clamps alone did not help

While cell 2 is held, its clock gates ckp and ckn are clamped to vcm_hi and vcm_lo by two PMOS devices,
so that the coupling capacitors (216 fF) keep the running charge through the hold. The design review
(Review of the sound proof, R7.5) found the 2 um clamp on ckn at about 18 kohm at ss, -40 C and
1.14 V, a 4.1 ns time constant against holds as short as 8 ns. The fix it proposed was a clamp about
six times wider.

We checked the settling in a slice before the whole bench. The slice is div23_cml alone as a held
cell 2 (vreg an ideal 1.5 V, ibias an ideal 50 uA, clk_p and clk_n from 1.5 V and 1.05 V through
1 kohm, as cell 1's held output). clk_n steps by 0.1 V, and ckn is read against its level before the
step. It was a hand run of ngspice on the schematic and is not committed. The table gives the time to
1/e and to 10% of the peak error and what is left of the 0.1 V step after 8 ns.

| Clamps | Bias chain | tt: 1/e | tt: 10% | tt: left at 8 ns | ss, -40 C, 1.14 V: 1/e | 10% | left at 8 ns |
| --- | --- | --- | --- | --- | --- | --- | --- |
| 2 um | 50 uA (before) | 3.6 ns | 13.6 ns | 11.4 mV | 2.8 ns | 11.4 ns | 9.8 mV |
| 12 um | 50 uA | 5.9 ns | 17.2 ns | 11.7 mV | 5.0 ns | 16.9 ns | 11.9 mV |
| 2 um | 200 uA | 1.8 ns | 4.7 ns | 1.6 mV | 2.0 ns | 4.9 ns | 2.0 mV |
| 12 um | 200 uA, taps moved | 2.0 ns | 5.0 ns | 1.1 mV | 1.9 ns | 5.2 ns | 1.6 mV |

Cause. The clamp only passes the error charge on to vcm_lo, whose sole path to an AC ground is the
bias chain up to vreg (17.7 kohm at 50 uA), with the coupling capacitor and XCCML (150 fF) on it. That
is about 6.5 ns, and a wider clamp just moves the charge there sooner.

Fix (commit 9358683). The chain runs at 200 uA (XMBCM 1:4, each resistor four in parallel), which
brings its impedance to a quarter, and both clamps are 12 um (ng = 2). The 12 um clamp is about
1.2 kohm at ss, -40 C and 1.14 V. Both clamps have the same size so that their gate kick at the
release is common to ckp and ckn. Off, they cost about 2% of the clock swing at the gates (654 to
639 mV differential at tt) and 2 ps of edge (32 to 34 ps from -0.1 to +0.1 V), from a second slice
with a 1.85 GHz clock on the running cell. The chain adds 0.15 mA on vreg in each of the two cells.

The wide clamps first pulled the held ckn down by 60 to 73 mV at every corner, because the 2 um clamp
had been losing against the 22 kohm bias resistor to vcm and the held levels had been tuned with that
in place. The taps were moved (XRCMB 6.4 um and XRCMC 7.6 um, four in parallel) so that the held
levels stay where they were: ckn 0.740 against 0.737 V and ckp 1.104 against 1.100 V at tt, ckn
0.681 against 0.687 V and ckp 1.071 against 1.064 V at slow (slice operating points).

The divider bench on the repaired circuits (`signoff sim signoff/scarlo.toml divider --corner C`,
commit 192cac5, schematic) gives the following. Fast started from the guess file of commit 4c347fb,
because the guess script does not yet converge on this deck (see the note on the guess script).

| Corner | Count errors | First period, modulus 28 | First period, modulus 27 | Largest sg13_lv voltage | Largest HBT Vce | Largest HBT Vcb | CPU minutes |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0 of 7 | 27.52 (-0.48) | 26.53 (-0.47) | 1.303 V, XLA2OP of cell 3 | 1.272 V, XKA2S of cell 1 | 1.763 V, XKB3C of cell 1 | 13.2 |
| slow | 0 of 7 | 28.89 (+0.89) | 27.37 (+0.37) | 1.234 V, XLA1OP of cell 4 | 1.259 V, output buffer XQN | 1.718 V, XKB3C of cell 1 | 8.7 |
| fast | 0 of 8 | 27.38 (-0.62) | 26.07 (-0.93) | 1.366 V, XLA2OP of cell 3 | 1.326 V, output buffer XQN | 1.797 V, XKA1C of cell 2 | 30.3 |

The first periods are within 0.04 cycles of the runs before the repair, and the thin-oxide figures
are those of div23_cmos, which did not change. BVCEO is 1.4 V and BVCBO 3.8 V at least, so the
smallest margins are 0.074 V (Vce, fast) and 2.0 V (Vcb).

Held back. The repair was merged for the local run of .ci/run on d3f2470, and there the loop bench's whole
IP operating point at tt failed from the release run's guesses, from the stronger shunt and from nothing,
so the tt loop rows had no figure; slow and fast solved only through the stronger shunt (19.6 and 14.3 CPU
minutes). The model bench's divider deck and the regulator bench lost their operating points at some
corners too (doc/failures/model-divider-deck-operating-point.md, regulator-bench-tt-operating-point.md).
The product keeps the clamps of 4c347fb (5560ab0), and the repair stays open in signoff/pending until the
whole IP's operating point solves with it.
