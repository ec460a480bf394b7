Comparator edge stalls the time step at ss_cold
===============================================

The comparator's transient stopped with "timestep too small" at ss_cold on the falling output edge,
with REF at 0.36 V, and with REF at 0.25 V on a 1.32 V supply. One of the two devices that steer
the hysteresis current (MPS2) took its gate from OUT2, the slow, weakly pulled node of the second
stage, so during the edge neither steering device held the hysteresis source node. MPS2 is now
driven from OUTB, a full-swing inverter of OUT. A 10 pF supply capacitor tried first only hid the
fault and was removed.

The regenerative edge still stalled ngspice in 2 of 30 mismatch samples of the trim bench at
ss_cold, with "trouble with node vin". The second-stage output, the steering line and the
hysteresis source node had no capacitance at all. They now carry estimated wire loads of 5 fF each,
and all 30 samples at ss_cold run.

One trim sample of 150 at ss_hot still stopped at the same edge during the fine ramp, with a
maximum time step of 20 ns. The trim bench now limits the step to 10 ns, which runs that sample
and raises its CPU time by about half. A 1 nF VIN decoupling capacitor in place of 100 pF also ran
it, and was not taken, because it would change the supply of every bench.
