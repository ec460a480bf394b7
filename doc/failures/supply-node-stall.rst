Bare supply node stalls the time step
=====================================

In the offset bench, 3 of 150 mismatch samples stopped with "timestep too small ... trouble with
node vin" at ss_cold, in the run at the trim condition. The benches fed VIN through 20 mohm with no
capacitance on the pin, so every current edge of the guard moved a node that had nothing to
integrate. The benches that carry the switch now put 100 pF of on-chip decoupling on VIN, and the
failing sample runs.
