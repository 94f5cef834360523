# Guess script fails on the divider deck at fast after the clock bias repair

After the clock bias chain and clamps of div23_cml changed (commit 9358683), `make nodesets` wrote the
regulator bench's fast guesses again, but not the divider bench's. The script's first solve, with
1 Mohm on every node and no guesses, fails on the divider deck at fast: dynamic and true gmin stepping
and source stepping fail, and the transient operating point stops on the bias core's diode xbias.xqa,
the same place as before the guess file existed (see the note on the divider bench's operating point at
fast). Giving the bias core's fast levels as guesses inside the deck did not help, so that change was
not kept.

The divider bench at fast was therefore run from the guess file of commit 4c347fb, which predates the
divider and bias repairs, and its operating point converged. The file that the script wrote on the old
circuits (commit 6d6e721) stays committed. It also gives the repaired deck an operating point at fast
(vreg 1.484 V, a hand run of the signoff deck with its guesses swapped and a 20 ps transient), but it is
not made again on the repaired circuits.

Fix. When the shunted stepping fails and the bench already has a guess file, the script writes that
file's guesses for the nodes the deck still has and solves the deck's own operating point from them, then
checks and solves again from the new file as before. On the repaired circuits the 1 Mohm solve failed from
nothing and from the old guesses alike, and the deck's own operating point solved from the old guesses in
4.5 CPU s without gmin stepping (871 guesses, vreg 1.4841 V, vref 0.6151 V; `signoff sim
benches/nodesets.toml divider_write --corner fast` on 441af4d's script). benches/divider_fast.nodeset is
that file. A deck whose guesses are all lost would still need a start that converges from nothing.
