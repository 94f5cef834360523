# Calibration bypass closed the loop on a stale divider word

With the calibration bypass the loop closed from HOLD on whatever word the MASH's holding register
still had. Only an apply made while the bypass was on loaded it. Applying 28.8 with the loop and the
bypass off and then writing CONTROL = 0x0011 left the MASH on the reset word, 29.4 (logic bench,
bypass_after_apply with the RTL of 4c347fb: mean modulus 29.39990, lock never reached on band 12). A
chirp from 28.8 to 29.92 (step 32000, length 587) was accepted, because the register block checks the
span from the channel register, and the MASH then asked for modulus 32 on 55 divider cycles. After a
failed search the holding register keeps the search's word (28.0 for a channel of 28.9), and switching
the bypass on with the loop enabled left the sequencer in FAILED with the divider held
(bypass_after_failed_search).

Fix (58cd1fa): every close through the bypass loads the channel register's word and toggles apply on
the edge that releases the divider. Switching the bypass on in any state other than the bias fast
start, HOLD or the supply wait sends the sequencer back to HOLD, which holds the divider for four
cycles before the loop closes. Both cases now run on the channel (mean modulus 28.80005 and 28.90002)
with every modulus within 27 to 31 over their chirps.
