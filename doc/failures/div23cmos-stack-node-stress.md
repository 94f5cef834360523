# Floating stack node in div23_cmos puts 1.5 to 1.7 V across a thin-oxide device

The divider bench's sg13_lv stress figure names XGMP1 of cell 3 (div23_cmos) at every corner run:
1.679 V at tt and 1.508 V at slow, from drain to source (`signoff sim signoff/scarlo.toml divider`,
commit 6fedee3, schematic). The cell is on vdd and was not changed.

Cause, from a hand run of the slow deck. The end-of-cycle gate is a three-high PMOS stack, vdd,
XGMP0 (modinb), gm_0, XGMP1 (q), gm_1, XGMP2 (hold), d2. While the chain runs, hold is at 0 V, so XGMP2
cannot pull gm_1 below its threshold, and with q high gm_1 is cut off on both sides. Gate coupling
then pushes it to -0.28 V (down to -0.61 V in the run), and when modinb lets gm_0 rise to vdd,
XGMP1 has vdd plus that much from drain to source.

## First fix, not enough

The first attempt moved the hold device to the vdd end and gave gm_1 an NMOS to vdd gated by q. The
slow run (`signoff sim signoff/scarlo.toml divider --corner slow` on that circuit, schematic) still gave
1.489 V on XGMP1. When hold is asserted, XGMP2 and XGMP0 turn off together and their channel charge kicks
both inner nodes up to 1.49 V, about 0.35 V above vdd, while d2 is pulled to 0 V. A pull-up tie
cannot take that charge away.

The same run showed that the rest of the cell had the same weakness, only smaller. Keeper stacks
reached 1.39 to 1.41 V (XLB3FP1 and XLB1FP1, gate to drain, with the node between the keeper devices
kicked to -0.26 V when the clock fell), and the hold stacks and several input stacks sat at 1.30 to
1.33 V. At vdd = 1.14 V that leaves nothing for the fast corner, where a hand run of the same cell
at ff and -40 C (but at 1.14 V) already gave 1.55 V on the keepers.

## Fix

No inner node of a stack floats any more. Every two-high stack of the latches has a 0.5 um tie from
its inner node to the rail of the other polarity (an NMOS to vss or keep_lo below a PMOS pair, a PMOS
to vdd or keep_hi above an NMOS pair), gated by the same signal as the device at the rail end. The
tie conducts exactly when that device is off, and it pulls the node the way the stack's own output
is going, so it never opposes the latch. The end-of-cycle gate is now a NOR2 of q and modinb, with
hold folded into the mod_in inverter (modinb = not mod_in, or hold), and the hold stacks of the
prescaler latches have their hold device at the latch node and their inner nodes tied to the rail
while the chain runs.

With the fix the largest voltage on any div23_cmos device at slow is 1.235 V (an inverter's gate to
drain overshoot), in a hand run of the slow deck at commit 82be88f. At fast the keeper rails, which
float while the cell is held, were then the largest excursion, and they now have a MIM capacitor each
(see the note on the keeper rail ties). The hold NANDs of div23_cml had the same floating node and
have the same tie (see the note on the hold NAND node).

## Result

Divider bench, schematic, `signoff sim signoff/scarlo.toml divider --corner CORNER`:

| Corner | Largest sg13_lv voltage, 3e292ca | Device | Largest sg13_lv voltage, 3769a07 | Device |
| --- | --- | --- | --- | --- |
| slow | 1.250 V | XGQP0 of cell 4 | 1.233 V | XLA1OP and XLA1ON of cell 4 |
| tt | 1.321 V | XGQP0, XLB1OP and XIOBP of cell 4 | 1.303 V | XLA2OP of cell 3 |
| fast | 1.378 V | XGQP0 of cell 4 (gate to source) | 1.366 V | XLA2OP of cell 3 |

No inner stack node floats. At 3e292ca what remained above 1.32 V was q of cell 4, which a hold kicked
0.12 V below ground, and 3769a07 removes that (see the note on the hold kick on q). At fast the latch
nodes of both CMOS cells still float for a moment at each clock edge and overshoot by up to 0.10 V, which
keeps that corner above the limit (see the note on the clock-edge overshoot), and the row stays open.
