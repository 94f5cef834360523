# TDC gain counted twice in the bandwidth rows

The first run of the model bench at fast read bandwidth_min_mhz = 0.786 against the specification's
0.8 MHz. The bench scaled the loop by the TDC's measured gain (0.969 at fast) and then also applied the
full +-15% loop-gain budget, which already holds 2% for the TDC's current ratio. The low end was so
taken at 0.85 x 0.969 = 0.824 of nominal.

The bench now builds the spread left after trim from its parts: the varactor's slope against the trim
over a 400-code window at each channel (from the fitted tuning curves), 2% of trim residual and 1% of
other terms from the budget, and the measured TDC gain. It then uses the wider of that and +-15%. At
fast the measured parts give x0.90 to x1.02, so the budget's x0.85 to x1.15 is used and
bandwidth_min_mhz reads 0.812. A spread wider than the budget at any corner is used as measured.
