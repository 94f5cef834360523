# Step case started 43 MHz off its preset

With the logic that has band search and the calibration bypass, the model's step case and a chirp run
with the bypass both released the divider at tuning code 512 instead of the written preset (code 508 in
band 19, and code 377 in band 17, where the loop then spent 455 cycles saturated pulling in). That logic
loaded the integrator from the PRESET register only while the bypass bit was already set, and the bench
wrote PRESET before the CONTROL write that set the bypass.

Fix: the bench writes CONTROL with the bypass (and the fast-start skip) first, then GAIN, the channel,
BAND and PRESET, then the apply and loop_enable writes. The logic now also loads the preset when the
bypass is switched on.
