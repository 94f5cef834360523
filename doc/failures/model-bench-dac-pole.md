# Tuning DAC pole at 17 MHz with the bank attached

The loop gains were designed with the tuning DAC's output pole near 30 MHz (3.9 kohm on 1.35 pF). The
model bench measures the pole on the whole vco level at code 512 by driving a small current into vtune,
so the bank's varactor load is included, and finds 16.8 MHz at tt and 14.4 MHz at slow. The varactor
units add about 1 pF to the DAC's own pole capacitor.

No row moves much. The linear loop with the measured pole gives 0.972 MHz and 1.54 dB at nominal gain,
against 0.953 MHz and 1.52 dB with 30 MHz, so the parameter file and the loop figures carry the measured
pole. The pole could be brought back towards 30 MHz by taking the bank's load off the DAC's pole
capacitor; that is the tuning DAC's change to make and is not made here.
