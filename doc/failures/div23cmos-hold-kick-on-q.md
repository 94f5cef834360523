# Hold edge kicks cell 4's q below ground

The divider bench put 1.321 V across XGQP0, XLB1OP and XIOBP of cell 4 at tt and 1.378 V across XGQP0
at fast (`signoff sim signoff/scarlo.toml divider --corner CORNER`, commit 3e292ca, schematic). Each of
them has q on one side and vdd on the other, and q dipped about 0.12 V below ground.

## Cause

A hand run of the tt deck to 50 ns, with every node of cells 3 and 4 saved, shows a single dip of q in
cell 4, -0.123 V at 39.99 ns. That is 0.36 ns after the hold that is asserted with f4 and f5 low.

In cell 4 mod_in is tied to vdd, so modinb is low while the chain runs and rises only with hold. The
end-of-cycle gate had its modinb device (XGMP0) at vdd and its q device (XGMP1, 2 um) at d2. When hold
came, XGMP0 turned off, and the stack tie and XGMN0 pulled GM_0 from 1.20 to 0.03 V and d2 from 1.20
to 0.37 V within about 50 ps. q was low, so XGMP1 was on and both edges reached q through its gate
capacitance. At that moment the hold was also turning q over to its program bit (p = 1), and LB1_x
stood at 0.6 V, so the inverter that drives q held it only weakly. q went from -0.02 to -0.12 V.

Cell 3 has the same gate, but at that hold its mod_in (cell 4's mod_out) was already low, so its modinb
did not move, and its q stayed within 0.03 V of the rails.

## Fix

The two PMOS of the end-of-cycle gate swap places. XGMP1 (q) is now at vdd and XGMP0 (modinb) at d2,
and the tie on GM_0 is gated by q, as for every other stack. When a hold comes with q low, GM_0 stays
at vdd and only d2 falls, and d2 faces the modinb device's gate, not q's. The logic is the same NOR of
q and modinb.

With a 0.5/0.13 um tie, as in the other stacks, the bench's held operating point failed at tt (gmin
and source stepping gave up, then "Transient op failed" at the bias core's diode xbias.xqa), although
the circuit's DC state is the same as before. Slow and fast converged. A 0.5/0.26 um tie converges at
all three corners in op-only runs. At tt 0.5/0.2 um converged too, and 0.3/0.13 um failed. This is a
matter of the numerical path to the operating point, not of the circuit, and the longer tie was kept.

At tt the swap makes q's falling edge about 7 ps slower (the tie is one more gate on q, and GM_0 now
swings with q), and q to d2 becomes 20 ps slower for a falling q and 13 ps faster for a rising one. The
modinb to d2 path gets faster, because GM_0 is already at vdd whenever q is low.

## Runs

Hand runs of the slow, tt and fast decks to 50 ns, schematic, with the divider bench's schedule, at
3e292ca (before) and on the netlist of 3769a07 (after). Delays are from the clock's rising edge at half
supply, over the running stretch between the first release and the second hold (from 29.3 ns to 40.0,
39.5 and 39.0 ns at slow, tt and fast).

| Figure | slow, before | slow, after | tt, before | tt, after | fast, before | fast, after |
| --- | --- | --- | --- | --- | --- | --- |
| q of cell 4, lowest (V) | -0.110 | -0.018 | -0.123 | -0.021 | -0.119 | -0.021 |
| Cell 3 clock to output, rising and falling (ps) | 439, 550 | 458, 575 | 313, 385 | 328, 403 | 225, 279 | 236, 292 |
| Cell 4 clock to output, rising and falling (ps) | 401, 512 | 411, 531 | 287, 361 | 294, 374 | 205, 259 | 211, 269 |
| q falling to d2 rising, cell 4 (ps) | 124 | 154 | 88 | 107 | 62 | 76 |
| vdd current of the whole deck over that stretch (mA) | 1.304 | 1.307 | 1.547 | 1.550 | 1.835 | 1.840 |

The cells' clock to output delays grow by 2.5 to 4.8%, and the current by under 0.3%. The slower q to d2
edge still leaves d2 about half of cell 3's shortest clock period (four oscillator cycles) to reach the
end-of-cycle master at slow.

Divider bench, schematic, `signoff sim signoff/scarlo.toml divider --corner CORNER` on the netlist of
3769a07:

| Figure | slow | tt | fast |
| --- | --- | --- | --- |
| Largest sg13_lv voltage (V) | 1.233 | 1.303 | 1.366 |
| Device | XLA1OP and XLA1ON of cell 4 | XLA2OP of cell 3 | XLA2OP of cell 3 |
| First period error after the holds, moduli 28 and 27 (cycles) | +0.92, +0.41 | -0.46, -0.45 | -0.61, -0.93 |
| Period errors | 0 of 7 | 0 of 7 | 0 of 8 |
| vdd current (mA) | 1.331 | 1.570 | 1.867 |

At 3e292ca the tt bench gave 1.566 mA from vdd and 13.712 mA from vreg (13.712 mA after), and the first
period errors at every corner are those of 3e292ca within 0.01 cycles. The fast corner stays above
1.32 V for another reason, described in the note on the clock-edge overshoot.
