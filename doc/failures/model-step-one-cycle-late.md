# Model's step one cycle later than the transistor runs

The loop bench's model comparison gave 0.189 MHz against 0.356 MHz on transistors at slow (47%) once both
started in lock. Cycle by cycle, the model's correction came one reference cycle after the transistors'.
The model bench wrote the step 3.5 reference cycles after the release, but the reference model takes a new
step at its next falling edge, and the release comes a logic delay after rising edge 0, so the write landed
just after the falling edge at 3.5 cycles and moved rising edge 5. The transistor runs and the bench's
windows step rising edge 4.

Fix: the model bench writes the step 3 cycles after the release, which moves rising edge 4. The slow
comparison then gave 0.334 MHz against 0.356 MHz (6.3%). The transistor bench's first counted period was
also made unambiguous: it starts at the divider edge compared with the first stepped reference edge.
