Time step stall in the quiescent bench at reltol of 1e-3
=========================================================

The whole-guard benches were moved to one ngspice thread and reltol of 1e-3 to bring CI under
its CPU budget. The quiescent bench, which unlike the other whole-guard benches kept ``trtol``
at the 1 that ngspice sets for the XSPICE bridges, then stopped at tt at 3.79 us, during the
first zeroing, with "Timestep too small" and a step of 2.5e-20 s. ngspice recorded no node as
the cause.

The bench now sets ``xtrtol=3`` like the others. At tt it then ran in 7,383 time steps and read
37.338 uA for the analog blocks, against 37.336 uA with reltol of 1e-4 and ``trtol`` at 1
(``signoff sim`` deck run on this machine, one thread each).
