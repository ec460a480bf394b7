Bias branches outside 1 uA +-5% at two corners
==============================================

The startup bench judges every branch of the bias (the three outputs and both branches of the
core) against 1 uA +-5%, so that a bias that stays off can no longer pass. On the schematic the
branches settle at 0.941 uA to 0.955 uA at ss_cold and at 1.139 uA to 1.148 uA at ff_hot, so no
settling time is printed there and bias_startup fails at both corners. The bias starts at once
after both ramps and both dips at every corner; it is its absolute value that misses the window.

The cause is the beta multiplier's drift. Its current is the threshold step between MN1 and MN2
over the rppd resistor R1, which rises by 9% (ss) to 14% (ff) from -40 C to 125 C, and the step
follows the process only in part of the rppd spread. IB_SA sits a further 1.4% lower than the other
outputs at ss_cold, because its receiving stack leaves MP3 less drain voltage.

A scratch sweep of the bias alone (not committed) replaced 30% of R1 with rsil, whose temperature
coefficient of 3100 ppm/K cancels most of the drift. The branches then spread from 0.955 uA to
1.092 uA over the five corners, which is still wider than +-5% because the process spread remains.
No fix is made yet. A reference that holds +-5% needs a resistor or a trim that tracks the
threshold step over process, and the row stands in signoff/pending until then. The blocks that
take these currents meet every other row with the present spread.
