Comparator stalls on its falling edge at ss_cold
================================================

The comparator's transient stopped with "timestep too small" at ss_cold on the falling output edge,
with REF at 0.36 V, and with REF at 0.25 V on a 1.32 V supply. One of the two devices that steer
the hysteresis current (MPS2) took its gate from OUT2, the slow, weakly pulled node of the second
stage, so during the edge neither steering device held the hysteresis source node.

MPS2 is now driven from OUTB, a full-swing inverter of OUT, and the cases above pass. A 10 pF supply
capacitor tried first only hid the fault and was removed.

The same edge can still stall at ss_cold with REF at 0.19 V, the lowest code at the low rppd end,
on the comparator bench with a 200 ns time step. It passes with a 100 ns step, so the whole-guard
and trim benches, which use a 20 ns step, are not exposed to it. It stays open.
