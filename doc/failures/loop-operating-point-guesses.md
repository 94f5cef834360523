# Operating points that failed from their guesses in the loop bench

Two operating points of the loop bench failed in hand runs of this change. Both runs still finished.

At tt, the whole IP at band 13, code 442 failed from the release run's values, which were solved at code
460 (`signoff sim signoff/scarlo.toml loop --corner tt`, on b1ba803). The bench then solved it again
from an operating point with the 100 Mohm shunt, which costs about 11 CPU minutes. The pins whose level
the code change moves now take their new level in the guesses. The tt run of the local CI run on
29e9072 then converged from them in 0.93 CPU minutes. That run also had the repaired circuits, so it does
not show that the pins were the cause. At fast the same fallback still costs 12.6 CPU minutes.

At slow, the settling deck's operating point with the 100 Mohm shunt failed from nothing once the bias
cell's core ran on 40 uA (loop bench on 2430735). ngspice reported a NaN from an HBT's self-heating and
failed gmin stepping, source stepping and the transient operating point. Started from the whole IP's
operating point, with the names taken out of xtop, it converged by source stepping in 35 s. The bench
now falls back on those guesses. The settling runs themselves must still converge from their own
guesses with no stepping, or the bench fails.
