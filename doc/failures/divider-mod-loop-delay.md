# Modulus 24 instead of 27 at the slow corner

With both shifters working, the chain bench at the slow corner (ss, 125 C, 1.14 V, 3.6 GHz, p set for 27) divided by 24. Cell 2 never swallowed, so neither did cell 1. The mod signal from cell 3 came back to cell 2 1.04 ns after cell 2's output rose. Cell 2 samples it two of its input periods later, which is 1.11 ns at 3.6 GHz, so the sample missed it. Eight CMOS stages sat in that loop (two shifter inverters, two clock buffers in cell 3, the latch, and two mod_out buffers).

The shifter now ends in one inverter, and its inputs are swapped at the divider level to keep the polarity. Cell 3 uses its clk input directly as the high-phase clock and makes only the inverted phase. mod_out is the latch's own output inverter, sized up. The same loop now takes 0.71 ns at that corner and the chain divides by 27 and 31.
