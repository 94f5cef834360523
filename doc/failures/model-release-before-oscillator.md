# Divider released before the oscillator runs

In the model's cold start (lock case at typical parameters, with the logic as committed before band search
was added), the sequencer released div_hold at 1.84 us, three cycles after vreg_ok rose, while the
oscillator only starts osc_start_s (0.3 us) after vreg_ok. For those 0.3 us no divider edge came, the
tri-state PFD held UP, the TDC sat at code 7 and the filter pulled tune from 512 to 573 before the first
divider edge at 2.13 us. The loop still locked, at 15.7 us after about 1400 saturated cycles of pull-in at
band 16, but a band search or gain trim that started on the same release would have counted a dead
oscillator.

Fix: in the logic. Its sequencer now waits after the release (state 8) until div_clk runs, and in the
same case it left that state at 2.17 us, after the first divider edge at 2.13 us, and only then began
the band search. The start-up chain bench has not measured osc_start_s yet, so the 0.3 us in the
typical parameters is an estimate.
