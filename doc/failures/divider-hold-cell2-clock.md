# Cell 2 stalled after a long hold

With both CML cells held, a hand run of the chain at tt (ideal 4 GHz drive through 100 ohm, hold released
after 4 ns with p set for 28) gave its first div_clk edge 37.2 oscillator cycles after the release. Cell 1
restarted at once, but cell 2 ignored its clock for about seven cycles.

While cell 1 is held its output is static, and cell 2's clock gates are AC-coupled through 216 fF with
22 kohm to vcm (4.7 ns). Through a hold of a few nanoseconds both gates drift to vcm, so the caps charge to
the static level instead of the running one. After the release the differential clock swung between zero
and its full low value and never went high until the caps recovered.

A shorter coupling time constant (2 kohm, 0.43 ns) let cell 2 start, but the first period then moved by
2.5 cycles between two releases half a cycle apart. With a zero clock at the release both of cell 2's
latch types were half transparent and lost the held state.

Cell 1 now holds q = 1 whatever p0 is (p0 goes into its swallow latch instead), so cell 2's clock rests
high, and cell 2 clamps its clock gates to vcm +- 0.18 V while held (hold_clock, tied off in cell 1). The
caps keep their running charge and cell 2's latches stay opaque or transparent as a high clock makes them.
The clamp on ckn first used an NMOS with a vdd-level gate, which hardly turned on at 0.74 V; the first
period was then 32.3 cycles. With PMOS clamps on both sides the same runs gave 28.26 and 27.75 cycles for
releases half a cycle apart.
