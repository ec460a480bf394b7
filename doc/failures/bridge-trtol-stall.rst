Time step stall with the default trtol in the guard bench
=========================================================

With the sequencer's XSPICE bridges in the circuit, ngspice cuts the time-step tolerance
``trtol`` from 7 to 1 for the whole circuit, which makes the whole-guard benches take many small
steps. With ``set xtrtol=7`` the guard bench ran at tt with the same figures, but at ss_cold it
stopped at 29.24 us, 0.3 us after the first hold-off ended, with "Timestep too small" and a step
of 2.5e-20 s. ngspice recorded no node as the cause, and the cause was not found.

The whole-guard benches now set ``xtrtol=3``. Every run of guard, trip, scr and load_steps at the
five corners then finished, with about a quarter fewer time steps than with ``trtol`` at 1.
