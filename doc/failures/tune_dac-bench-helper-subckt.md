# Duplicate gate subcircuits in the tuning DAC bench

The first segmented tuning DAC held its gates as small subcircuits (tune_dac_inv, tune_dac_nand2, tune_dac_nor2, tune_dac_aoi21, tune_dac_switch) beside the tune_dac cell, and the first bench included circuits/tune_dac.spice itself. Every run log showed "redefinition of .subckt tune_dac_inv, ignored" and the same for the other four. The sign-off flow drops a deck's copy of a listed cell (tune_dac) but keeps everything else in the file, so the gates were defined twice. The first definition came from the flow's cell file, so the figures were right, but a deck run against an edited copy would have quietly used the older gates, and every other deck that includes the file (the divider bench does) would carry the same warnings.

The netlist is now flat, one subcircuit like every other cell, and the bench takes the cell from the flow without an include of its own.
