# Operating points that failed from their guesses in the loop bench

Two operating points of the loop bench failed in hand runs of this change. Both runs still finished.

At tt, the whole IP at band 13, code 442 failed from the release run's values, which were solved at code
460 (`signoff sim signoff/scarlo.toml loop --corner tt`, working tree on 3bc60c2). The bench then solved
it again from an operating point with the 100 Mohm shunt, which costs about 11 CPU minutes. The pins
whose level the code change moves now take their new level in the guesses, but that did not help: the
run on 9921799 failed the same way (11.9 CPU minutes). With the repaired circuits (the tt run of the
local CI run on 29e9072) it converged from the guesses in 0.93 CPU minutes, and at fast the same
fallback still costs 12.6 CPU minutes. The cause is not found.

At slow, the settling deck's operating point with the 100 Mohm shunt failed from nothing once the bias
cell's core ran on 40 uA (loop bench on 2430735). ngspice reported a NaN from an HBT's self-heating and
failed gmin stepping, source stepping and the transient operating point. Started from the whole IP's
operating point, with the names taken out of xtop, it converged by source stepping in 35 s. The bench
now falls back on those guesses. The settling runs themselves must still converge from their own
guesses with no stepping, or the bench fails.

At tt, the release run's rough operating point failed from nothing once the divider's end-of-cycle gate
had its q device at vdd (local run of .ci/run on 2c94a20). The divider bench's held operating point had
failed in the same way at tt with that gate's tie at 0.13 um, which is why the tie is 0.26 um long
(doc/failures/div23cmos-hold-kick-on-q.md). The bench fell back on the helper at 1.5 V on vreg as the
guess and went on, at about 3 CPU minutes more, and every later check passed. The cause is not found.
