# Floating node in div23_cml's hold NANDs at fast

Each hold switch base of div23_cml is driven by a thin-oxide NAND on vdd (hold, force) and a thick-oxide
inverter on vreg. The divider bench at fast (`signoff sim signoff/scarlo.toml divider --corner fast`,
commit da4f176, schematic) named XGq_clearN1 of cell 2 with 1.465 V from drain to source. The NAND's
two-high NMOS stack has hold at the output end and the force input at vss, and while force is low the
node between them floats. Gate edges kick it below ground while the NAND output sits at vdd.

Each NAND now has a 0.5 um PMOS from that node to vdd, gated by its force input, the same tie that
div23_cmos uses (commit e1e6539). It conducts only while the force input is low, when the NAND output is
high anyway.
