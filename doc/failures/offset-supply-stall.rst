Time step stall in the offset bench
===================================

One offset sample of a CI run (ff_hot, sample 1, both cells extracted) stopped at 4.49 us with
"Timestep too small" on node VIN, shortly after the first amplifying phase began.

Cause. The bench let ngspice take steps of up to 20 ns, and the step that follows PHI_AMP's rise
at that die was too long to recover from.

Fix. The offset bench's two transients take steps of at most 10 ns, as the trim bench does. The
sample then finished (offset -0.213 mV to 0.162 mV over samples 1 and 2 at ff_hot, `signoff sim`).
