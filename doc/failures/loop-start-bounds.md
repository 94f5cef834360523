# Transistor runs start 0.58 to 0.64 MHz off the channel

The loop bench now checks the transistor runs' start before the step: vreg within 5 mV of the regulator's
own output, the divider's mean offset over the MASH pattern within 50 ps and the oscillator's mean
frequency within 0.5 MHz of the channel. In the local run of .ci/run on a clean clone of d6eb739
(schematic, whole IP) both runs missed it at tt and slow, and the bench withheld count_errors and
correction_sign there:

| Corner | vreg before the step, against its own (V) | Mean offset (ps) | Frequency error (MHz) |
| --- | --- | --- | --- |
| tt | 1.5027 against 1.4998 | +13.2 | -0.576 |
| slow | 1.5110 against 1.5050 | -4.4 | -0.642 |

The counted set was 27, 28, 29 and 30 at both corners, and the correction had the right sign (0.352 and
0.295 MHz for the 100 ps step against 0.347 and 0.323 MHz from the linear loop), but the rows read no
figure while the start is out of bounds.

Cause, as far as the run shows. The code is moved by the release run's frequency with the divider running
(-25 codes at tt), which leaves about +0.06 MHz by the fitted slope, so most of the -0.58 MHz comes after
the operating point. The frequency is averaged over the two or three divider periods before the step, and
in those the loop's proportional path still answers the first edges' offsets and the MASH pattern, which
the plan puts at up to 0.44 MHz a period by itself. vreg also rises by 3 to 6 mV from the operating point
once the divider and the logic run, so the regulator's output with the chain running is not the one the
reduced deck's operating point gives.

Second look, by hand runs outside the bench (the reduced deck of that CI run's release run at tt, with
the tuning and band pins held at code 460 of band 13 by fixed sources instead of the logic, the divider
released at 9.1 ns, run to 60 ns; schematic):

- Over the first 20 to 30 ns vreg, the varactor biases and vtune settle by a few mV after the
  oscillator starts and the divider is released: vreg goes from 1.4905 V at 3 to 6 ns to 1.5050 V at
  18 ns and settles at 1.5028 V from about 33 ns; vbias0 moves by 5 mV. The frequency falls by 0.4 to
  0.5 MHz from the 9 to 15 ns windows to the windows from 18 ns on, and stays there. The release run
  took the running frequency from 1 ns after the release to the divider's first edge (10 to 17 ns),
  so the preset came out about that much above what the periods before the step see.
- The same deck at trtol 1 runs 2.2 MHz higher than at ngspice's default trtol 7 (2.19 against
  -0.05 MHz from the channel at 12 to 18 ns). Decks with XSPICE devices run at trtol 1 (ngspice lowers
  it), the model bench's oscillator runs at 7, which is most of the +3.9 MHz that the bench printed as
  preset_frequency_error_mhz at tt. The release run has the logic, so it is at trtol 1 as the
  transistor runs are, and its correction covers this; the vco bench's tuning figures are at trtol 7
  and carry this error of about 0.06% (not rerun at trtol 1).
- vreg runs 2.7 mV (tt) and 6 to 7 mV (slow) above the operating point's once the oscillator and the
  divider run, in the reduced deck as in the whole IP, so the operating point's vreg is not the
  regulator's own output in operation.

Fix. The release run holds the tuning and band pins at the preset (the logic still drives the divider's
program, hold and resets) and runs on to the step. The running frequency that moves the code, and vreg's
reference for the start check, are taken over the same window as the transistor runs' start check: the
oscillator between the first and the last divider edge before the step, vreg's mean from the release
to the step. The whole IP's operating point is still held against the reduced deck's operating point.

Result. With that change the start was within bounds at every corner before the circuit repairs that
followed (hand runs of the loop bench: tt and fast on b1ba803 and later, slow on 9921799): frequency
error +0.068 / 0.000 / +0.051 MHz, mean offset +8.9 / -8.5 / +8.1 ps and vreg within 0.2 mV of the
reduced deck's at tt / slow / fast. After the divider's repair (ebdb7f2, 2430735) tt and fast stay within
them (+0.109 and +0.034 MHz, +15.9 and +14.5 ps), and slow misses on the offset for another reason
(doc/failures/loop-slow-first-period-phase.md).
