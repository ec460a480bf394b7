Package-node stall in the trim bench with a 20 ns step cap
===========================================================

The trim bench was moved from reltol of 1e-4 with a 10 ns step cap to reltol of 1e-3 with a
20 ns cap, which halved its CPU time on the samples tried first (ff_hot samples 1 and 2, ss_hot
samples 1 to 6) with thresholds within 0.003 mA. A run of all 150 samples (``signoff sim
signoff/elmas.toml trim``) then lost five: ss_cold sample 3, ff_cold samples 15, 24 and 27 and
ff_hot sample 24 stopped with "Timestep too small" on node ``xsupply.package``, three at the
coarse crossing and two in a fine ramp, where the comparator switches and the supply current
steps.

Cause. The package node is the stiff one of the bench supply (20 mohm, 1 nH and 1 pF), as in the
earlier stall of the same node, and with trtol at its default of 7 the step control let the
solver run into the current step with a step it could not recover from.

First fix, not kept. The bench ran a stalled sample again from the start with a 10 ns cap. The
rerun drew the same mismatch and gave the same thresholds as a run with 10 ns alone (ff_cold
sample 15, 40.3738 mA and 41.5047 mA), but signoff voids every run whose output shows a time-step
stall, which is the right rule for a bench, and the CI run of commit 3c36c1d failed
threshold_trimmed on those five samples.

Second fix, not enough. With trtol of 3 those five samples ran through with the 20 ns cap
(ff_cold sample 15 gave 40.3742 mA, ss_cold sample 3 gave 39.8701 mA), but a run of all 150
samples lost three others (ff_cold samples 17 and 29, ff_hot sample 28) in the same way. A larger
Newton iteration limit (itl4 of 50) did not help them. A 15 ns cap in the search with trtol of 3
ran those eight through, but a run of all 150 samples lost three more (ff_cold sample 13, ss_cold
samples 12 and 15), two of them at 0.52 us, in the start-up of the search.

Fix. In the three runs of 150 samples every stall was in the threshold search, none in the trim
reading. The search keeps the 10 ns cap, with reltol of 1e-3, and only the trim reading runs with
20 ns.
