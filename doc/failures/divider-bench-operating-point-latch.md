# Divider bench operating point failed with the program latch

With div_program_latch in the chain, the divider bench's operating point failed at tt and fast (gmin and
source stepping, then "Transient op failed" on the bias cell), where the same bench had converged before.
Op-only runs of the deck (`.tran 5p 20p`) narrowed it down: at tt it converged with p1 and p0 from ideal
sources, and failed with them built in the bench's XSPICE logic from an input that is high at the
operating point (before_word1); built from inputs that are low there (after_word1, through NAND gates) it
converged. At fast it still failed while the start hold also came through the logic's bridge, and
converged by source stepping with the start hold as an analog source (a B source taking the larger of the
start PWL and the bridge's hold output). Both changes are in benches/divider.sp; the circuit did not
change for them. Slow was not tried (its operating point failed before the latch; pending divider_slow).
