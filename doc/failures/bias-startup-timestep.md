# Start-up sense transistor stops the slow-corner transient

The start-up bench at the slow corner stopped at 0.77 us with "Timestep too small" in the start-up sense transistor of the bias cell, after the model reported a NaN in its temperature limiting. The transistor runs saturated with its base fed from a current source, and its self-heating node did not converge during the supply ramp.

Self-heating is switched off on that one device (selft=0), which dissipates a few microwatts. The run then completes at every corner and crossing.
