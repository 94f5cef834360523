# A behavioural divider edge went missing

In the loop bench's settling runs one divider period now and then came out as two (59 and 60 oscillator
cycles): one output event of the behavioural divider, which is compiled into the logic's d_cosim library,
never reached the analog side. In the first runs this happened where the analog solver had cut its time
step to a fraction of a picosecond. With the TDC's common-mode loop damped, the tt run lost one edge 2.64 us
in, and the TDC, seeing a whole period of error, disturbed the loop for about a microsecond (16-cycle means
down to -85 ps); the fast run lost three and stopped.

d_cosim does not support abandoning a time step. When the co-simulated model produces an output that lands
more than the model's delay before the end of the analog step, d_cosim cuts the step and discards the
input events it still holds for that step. The logic's delay was 100 ps and the settling run's largest
step 200 ps. With the delay raised to the largest step, so that every output is passed on directly, the
same tt deck ran 4.3 us with no missing edge, and its last four 16-cycle means were 8.6, 14.4, 3.3 and
-6.8 ps (hand run of the bench's own deck).

The bench still pairs each reference edge with the nearest divider edge, counts reference edges with none
within half a period (missing_divider_edges) and fails past two.
