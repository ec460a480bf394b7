Time step stall in the offset bench
===================================

One offset sample of a CI run (ff_hot, sample 1, both cells extracted) stopped at 4.49 us with
"Timestep too small" on node VIN, shortly after the first amplifying phase began.

Cause. The bench let ngspice take steps of up to 20 ns, and the step that follows PHI_AMP's rise
at that die was too long to recover from.

Fix. The offset bench's two transients take steps of at most 10 ns, as the trim bench does. The
sample then finished (offset -0.213 mV to 0.162 mV over samples 1 and 2 at ff_hot, `signoff sim`).

The 10 ns cap was not enough. In the next CI run four other samples (tt sample 11, ff_cold
sample 8 and two more) stalled on VIN at 4.4 us to 4.5 us. The VIN node had only the 20 mohm
source against 100 pF, a 2 ps time constant. The offset bench now takes VIN from the bench supply
with its package, as the whole-guard benches do, and sets the supply level of the trim-condition
run with ``alter``. All 150 samples then finished (`signoff sim` at each corner with 30 samples).

To fit CI's CPU budget the bench later went to a 30 ns cap with reltol of 5e-4 and breakpoints
just after the last PHI_AMP rise. With reltol of 1e-3 and the 30 ns cap, ff_cold sample 22
stalled at 0.36 us at the comparator's start-up edge, while a 20 ns cap, ``trtol`` of 3 or
reltol of 5e-4 each ran it and the 14 other samples of the check through. reltol of 5e-4 was
kept, and all 150 samples then finished (``signoff sim`` at each corner with 30 samples).
