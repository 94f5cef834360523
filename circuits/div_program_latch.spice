* Program-bit latch of the divider chain, static CMOS on vdd
* The cells read their program bits in windows that run from about 11 oscillator cycles before a
* div_clk edge (cell 3, while m4 is active) to about 1.7 cycles after it (cell 1's swallow latch),
* while the logic changes the bits a clock-to-output delay after that edge (at the fast corner, top
* band, moduli 27 and 28). The bits pass this latch while cell 4's output f5 is low, about 8 to 16
* cycles after the edge, away from every window, and while hold is high, so that a held chain takes
* the bits the logic sets up. At modulus 27 and 4.1 GHz the logic then has about 15 cycles (3.6 ns)
* from div_clk to settle the bits.
.subckt div_program_latch p3 p2 p1 p0 f5 hold q3 q2 q1 q0 vdd vss

* enable: en = hold or not f5, and its complement
XHBP holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ hold is static
XHBN holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ hold is static
XENP1 en f5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up, one inverter width
XENP2 en holdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ NAND pull-up, one inverter width
XENN1 en f5 EN_n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two-high stack at twice width
XENN2 EN_n holdb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two-high stack at twice width
XEBP enb en vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives eight clocked-inverter gates
XEBN enb en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives eight clocked-inverter gates
cw_en en vss 4f
cw_enb enb vss 4f

* four static latches, q = p while en is high
xbit3 p3 q3 en enb vdd vss div_program_latch_bit
xbit2 p2 q2 en enb vdd vss div_program_latch_bit
xbit1 p1 q1 en enb vdd vss div_program_latch_bit
xbit0 p0 q0 en enb vdd vss div_program_latch_bit

.ends div_program_latch

* one bit: clocked input inverter, storage inverter and clocked feedback inverter
.subckt div_program_latch_bit d q en enb vdd vss
XIP1 I_p d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair at inverter width: the bits have about 15 cycles to settle
XIP2 x enb I_p vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair at inverter width: the bits have about 15 cycles to settle
XIN2 x en I_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stacked pair at inverter width: the bits have about 15 cycles to settle
XIN1 I_n d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ stacked pair at inverter width: the bits have about 15 cycles to settle
XOP q x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ drives one level shifter or one cell input
XON q x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ drives one level shifter or one cell input
XFP1 F_p q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, cut while the input is on; it only holds x
XFP2 x en F_p vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, cut while the input is on; it only holds x
XFN2 x enb F_n vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, cut while the input is on; it only holds x
XFN1 F_n q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ feedback, cut while the input is on; it only holds x
cw_x x vss 2f
cw_q q vss 3f
.ends div_program_latch_bit
