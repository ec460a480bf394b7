Package-node stall in the trim bench with a 20 ns step cap
===========================================================

The trim bench was moved from reltol of 1e-4 with a 10 ns step cap to reltol of 1e-3 with a
20 ns cap, which halved its CPU time on the samples tried first (ff_hot samples 1 and 2, ss_hot
samples 1 to 6) with thresholds within 0.003 mA. A run of all 150 samples (``signoff sim
signoff/elmas.toml trim``) then lost five: ss_cold sample 3, ff_cold samples 15, 24 and 27 and
ff_hot sample 24 stopped with "Timestep too small" on node ``xsupply.package``, three of them at
the coarse crossing and two in a fine ramp, where the comparator switches and the supply
current steps.

Cause. The package node is the stiff one of the bench supply (20 mohm, 1 nH and 1 pF), and a
current step that the 20 ns cap lets the solver approach with large steps leaves it unresolved,
as in the earlier stall of the same node. A 10 ns cap with reltol of 1e-3 runs the stalled
samples through: ff_cold sample 15 gave 40.3738 mA trimmed and 41.5047 mA at code 8, and
ss_cold sample 3 gave 39.8738 mA (runs of the bench on the headers of that run).

Fix. The bench keeps the 20 ns cap and runs a stalled sample again from the start with 10 ns, as
a new circuit of the same deck. The new circuit draws the same mismatch from its seed: ff_cold
sample 15 gave 40.3738 mA and 41.5047 mA after the stall, the same as the run with 10 ns alone.
Only a "Timestep too small" error is run again, and a second stall fails the sample.
