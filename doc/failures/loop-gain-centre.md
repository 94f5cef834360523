# Loop gains centred on the wrong delay

The plan's gains (6.95 LSB a 50 ps unit) left the least bandwidth 1.5% above 0.8 MHz in the model bench,
so Kp was first raised to 7.5 from model/loop_step.py, which put the window at 0.83 to 1.15 MHz. That
script lets a PFD event move tune one cycle early, while the logic moves it two rising edges later, and it
takes the DAC's pole at 30 MHz, where the bank's load brings it to 14 to 20 MHz. With the model bench's
linear loop, which follows the logic's timing and the measured pole, 7.5 gave up to 1.26 MHz.

Fix: Kp is 7.05 LSB a unit with the zero kept at 0.15 MHz, which gives 0.82 to 1.16 MHz over loop gains of
x0.85 to x1.15 and poles of 14.4 to 19.6 MHz. model/loop_step.py now takes the same Kp, and its docstring
says that it runs one cycle ahead of the logic.
