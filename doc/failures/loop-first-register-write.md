# First register write lost after reset

A settling run at the typical corner never locked: its divider averaged a modulus of 29.4 instead of
29.6 and the oscillator model ran into the end of its fitted range. The bench wrote its first register
(N_WORD, the integer part and the top byte of the fraction) on the very reference edge at which the logic's
reset synchroniser released the registers, so that write was lost and the reset word's top byte stayed.

Fix: the bench's first write now comes three reference cycles after rst_n rises.
