# Tuning slope hump with the first bias set

With varactor biases of 0.28, 0.42, 0.59 and 0.82 of vdd, band 16 at the typical corner (17 codes, vbias from sources, vtune held at the DAC's settled values) tuned at up to 113 kHz per LSB near code 250 and down to 93 kHz per LSB near code 750, a ratio of 1.22 inside 400 codes and right at the limit. The biases had been chosen from a capacitance profile fitted to two sweeps with all four units on one bias, which leaves out the body effect that vtune has on each unit. The lowest segment looked worse still, but that part was a step-size effect of the bench (see the note on the first tuning code).

The fix measured the slope change of band 16 for a 50 mV step of each bias separately and solved for the set that flattens the slope. The biases became 0.29, 0.41, 0.65 and 0.81 of vdd, and the same run then gave a ratio of 1.10 (1.11 at slow and 1.12 at fast). The vtune offset that came later (see the note on the fast-corner start) moved them to 0.325, 0.445, 0.685 and 0.845 of vdd.
