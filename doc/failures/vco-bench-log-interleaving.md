# Tuning-voltage run lost a code at slow

In a local run of .ci/run the vco bench stopped at the slow corner with "the tuning-voltage run did not
report every code", which left the three range rows without a figure there. The deck had reported all 33
codes, but ngspice's notes on gmin stepping, written to standard error, had landed inside the echoed line
for code 832 ("VTUNE" on one line, "832 0.385349" six lines later), because both streams went to one file.

Fix: the bench's runs write standard error to a file of its own and read their figures from standard
output only; errors are still looked for in both.
