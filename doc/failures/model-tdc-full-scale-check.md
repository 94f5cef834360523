# Full-scale check tripped by a single TDC code

The first model bench flagged the TDC as out of range whenever it returned code 0 or 7 while the logic
was tracking in lock. A chirp run at typical parameters (calibration bypassed, preset band 17) then
stopped with an error at 207 us, on one code 0 among ordinary codes, and 114 of the 25000 codes during
the two ramps were 0 or 7. A first-order sigma-delta gives its end codes now and then whenever its
input comes within one level of full scale, and the MASH alone moves the divider by up to about 340 ps
here, so one end code says nothing about the input being beyond full scale.

Fix: the bench now measures the divider edge against the nearest reference edge and raises the error
only when that offset is beyond the TDC's full scale while the logic tracks in lock. Runs of end codes
are still counted (longest_saturated_cycles), outside the check.
