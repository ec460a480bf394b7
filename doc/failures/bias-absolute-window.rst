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

Scratch sweeps of the bias alone (not committed) replaced part of R1 with rsil, whose temperature
coefficient of 3100 ppm/K cancels most of the drift, and varied the length of MN1 from 0.13 um to
0.5 um at the same W/L. The narrowest spread over the five corners was 1.13 to 1 (MN1 at 0.2 um,
20% of R1 in rsil), against 1.22 to 1 now, and no variant came within +-5%, because the fast and
slow corners still differ by about 10% at one temperature.
No fix is made yet. A reference that holds +-5% needs a resistor or a trim that tracks the
threshold step over process, and the row stands in signoff/pending until then. The blocks that
take these currents meet every other row with the present spread.
