# TDC bench stopped by a too-small time step

The first TDC bench swept the divider offset with alterparam and reset. At tt the first case stopped at a reference edge (37 ns or 72 ns, depending on the source delay) with "Timestep too small" on the buffer's supply branch. The same deck without the sweep ran through. Running with a 2 ps step and a 20 ps maximum step, and changing the divider source in place with `alter @vdiv[pulse]`, removed the failure. The bench now works this way, and each case starts from the operating point.
