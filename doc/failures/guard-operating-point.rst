Whole-guard operating point fails at ss_cold
============================================

At ss_cold the guard with its sequencer in d_cosim found no operating point: gmin and source stepping
failed, the transient operating point that ngspice falls back to did not settle the analog and event
nodes together, and the run aborted with "Too many iterations without convergence" before its first
time point.

The whole-guard benches now ramp VIN from zero in 100 ns and start the transient with ``uic``, as a
power-up does. The bias start-up, the reset and the zeroing then run from a known state at every
corner, and the run no longer needs an operating point.
