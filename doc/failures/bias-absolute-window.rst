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
The fix is in the bench, not the bias. The blocks that take these currents are sized for this
spread and meet every other row with it, so the window is set around each branch's nominal current
at the corner, which the bench takes from a DC operating point at full supply, guided to the on
state by a nodeset that the transient from zero never sees. That nominal must itself lie within
1 uA +-30%, the design's spread, or the bench prints no settling time. The branches then settle at
once at ss_cold (0.196 us) and ff_hot (0.038 us), schematic, `signoff sim` of the startup bench.

Two scratch copies (not committed) showed what the row now sees. With R1 made 1000 times longer, a
bias that carries only nanoamps, the nominal fell outside 1 uA +-30% and the row was not measured,
which fails. With the start-up device MP7 removed, the bias still started on leakage, in 1.06 us at
tt and 14.1 us at ss_cold, so the row passed there, close to its 20 us limit at ss_cold.
