# Divider periods miscounted at fast in the transistor runs

With the runs started in lock (`signoff sim signoff/scarlo.toml loop --corner fast`), both fast transistor
runs counted 29 28 30 31 28 30 31 28 30 oscillator cycles in the divider periods after the release, where
the logic programmed 29 29 30 30 29 30 30 29 30: ten periods miscounted over the two runs. The first
period after the release is right, and every wrong pair sums to the programmed pair, so the chain divides
by the right total but its output edge moves by one oscillator cycle back and forth. At tt (earlier runs)
and slow the same runs count every period right.

The program bits change after the rising div_clk edge, through the logic's 100 ps delay and its output
drivers, and div_clk now rises with cell 2's mod_out (the hold repair of the first loop review), close to
the time at which the cells read their program bits for the next cycle. At fast the cells are quickest, so
the new bits can arrive inside that window. Not fixed yet: the program bits' timing against the cells'
sampling must be checked at fast and the bits retimed, or div_clk's edge moved, with the divider bench
extended to changing moduli. lock_corners_count stays open at fast, and model_agreement with it, because
the miscounted edges reach the TDC.
