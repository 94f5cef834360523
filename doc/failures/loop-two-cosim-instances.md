# Two d_cosim instances in one deck

The first settling run put the logic and the behavioural divider in two d_cosim instances. ngspice 45
stopped with a segmentation fault before the first time point, with two Verilator libraries and again with
one Verilator and one Icarus library; either instance alone ran (typical corner, settling-run deck).

Fix: the behavioural divider is compiled into the same library as the logic for the settling run
(model/settling_cosim.v), so each deck has one d_cosim instance.
