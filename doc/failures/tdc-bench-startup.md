# TDC bench start-up excursion near full scale

The TDC bench starts each case from the operating point with the integrator outputs set equal by `.ic`. At tt with a +300 ps offset, the differential integrator output still jumped to about 1.06 V within the first cycle, and at that offset the modulator pulls it back by only about 36 mV a cycle (the DAC's 112 fC against 96 fC from the PFD). The state took about 29 cycles to reach its steady range. A 40-cycle run averaged from cycle 8 read +324 ps for +300 ps, and the 80-cycle sweep, averaged from cycle 16, still carries part of this recovery in its +300 ps point.

The bench now holds rst high until midway between the first two reference edges, so the PFD cannot start from a set state. With that change the differential output at -300 ps still rose to about 0.6 V in the first cycle before it settled in four cycles. The integrator's common-mode loop was later found to ring (see the note on common-mode ringing), which may account for this excursion; it has not been rerun on its own since that loop was damped. The integrator also has a reset of its own on the same rst, which shorts its two outputs and its two virtual grounds, so the modulator starts from zero whenever the PFD is released, and the bench no longer sets the outputs with `.ic`.
