Sense loop operating point at ss_cold
=====================================

After the follower was narrowed and the hold capacitors were turned to put their hold nodes on the
top plate, Newton found no operating point for the closed sense loop at 35 mA at ss_cold (stability
bench, schematic), although the circuit's DC equations were the same. The guess of the follower
gate, 0.40 V there against 0.354 V in the solution, had worked the run before. ngspice then fell
back to a transient operating point, which the bench refuses.

The amplifying point now tries the guess and then guesses 50 mV and 100 mV away from it before it
fails, and it logs each guess that failed.
