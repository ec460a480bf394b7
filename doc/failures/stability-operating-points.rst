Stability bench operating points fail
=====================================

Every operating point of the first stability bench failed Newton with a singular matrix and fell
back to a transient operating point, which ended on NaN or "timestep too small" after 35 s to 50 s.
Nodes held only by capacitors (the sense amplifier's hold nodes) had no DC path. The bench now sets
``rshunt=1e12`` and holds the second-stage input and the follower gate at 0.6 V in the zeroing
phase, as their capacitors do, and the operating point converges in about 1 s.

The gate of the switch for the saturated-replica case is found by a few operating points in the
bench and then applied through a large inductor, because a behavioural servo let Newton settle on a
gate at 49 V. At ss_cold and ff_cold the bench also gives ``.nodeset`` guesses near the closed loop.
It fails, rather than going on, when ngspice falls back to a transient operating point.
