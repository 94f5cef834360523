# Wrong correction sign in the tt transistor run

The loop bench's transistor run at tt (local run of .ci/run, schematic) released the divider on the
reference edge at 12.5 cycles and saw its first edge 2.3 ns before the next reference edge: the first
period after the hold was about eight oscillator cycles short. At slow and fast the first edge came
within 0.3 ns of the reference, as intended. After the 1 ns reference step the divider was therefore
still 1189 ps early at tt, more than three times the TDC's 350 ps full scale, and the oscillator moved
+0.38 MHz over the run, the opposite of what an early divider needs. Every period was still counted
right (count_errors = 0).

Two causes are open and neither is fixed yet. The held divider does not restart from the same state at
every corner, and the TDC's code beyond full scale, with its integrator driven to a rail, has not been
checked to keep its sign. The item is listed as transistor_run_correction in signoff/pending.
