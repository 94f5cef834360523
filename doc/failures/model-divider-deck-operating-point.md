# Model bench's divider deck lost its operating point after the clamp repair

The model bench measures the divider's latency from a short deck of the divider alone, held for its first
3 ns. After div23_cml's clock clamps grew to 12 um and their bias chain to 200 uA (9358683), a hand run of
the loop bench at fast on b82bbdf stopped in its block runs: the held chain's operating point failed
(Newton, dynamic and true gmin stepping, source stepping and the transient operating point), ending at
cell 1's reference follower xqp1. A 100 Mohm shunt on every node, as the divider bench has, let source
stepping solve it at fast, but the local run of .ci/run on 93a8fda then failed the same deck at slow, in
the model bench and the loop bench's block runs alike, where the plain deck had solved.

Fix (d3f2470). The deck runs with the shunt first and again without it where that fails. In hand runs of
the bench's own deck function on the CI run's corner headers the plain deck failed at tt and fast and the
shunted one then solved (136.3 and 45.7 ps of latency), and the plain deck solved at slow (260.6 ps); the
shunted deck's failure at slow is the CI run's. The bench prints when it falls back on the plain deck. How
far the shunt itself moves the latency was not measured, because no corner solves in both forms.

With the clamp repair held back (5560ab0) the deck is back to its plain form, which solves at every corner
on the present circuits.
