# One extra oscillator period when N_int changes

In the logic bench at N = 29.023 (second count phase) the TDC saturated at +7 for about 100 cycles
just after the return from the second trim point (28.976) to the channel, in tracking, although the
oscillator reached the new frequency within two cycles (logic bench around the real-number model,
typical parameters). The MASH delays its first stage's carry by one cycle to match the second
accumulator, but it added the integer part of the word in use without that delay. At a change of N_int
the first modulus combined the new integer part with the old fraction's carry, one oscillator period
too many (about 277 ps) going up and one too few going down. A trim point or a chirp across N = 29 hits
this.

Fix: the integer part is delayed with c1. The MASH test now runs a ramp across N = 29 and checks that
the mean phase moves by less than 0.3 periods (it moved by 1.0 with the fault), and the fault is kept
as tests/faults/logic-mash-integer-undelayed.patch. While looking for the cause, the sequencer's
one-off feed-forward (trim step, return to the channel) was also made to enter the IIR state with the
integrator, so that tune moves at once instead of following the IIR over about five cycles.
