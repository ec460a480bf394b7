No amplifying point at ss_cold on the extracted sense amplifier
===============================================================

The stability bench at ss_cold found no operating point for the amplifying phase at 35 mA (in a
later run also at 1 mA) with the extracted thin-oxide sense amplifier. Every follower-gate guess,
and a continuation from 1 mA in four load steps, ended in ngspice's transient fallback, which the
bench refuses. The noise bench failed the same way at ss_cold.

Cause. Not found. The same circuit converges on the schematic, and the transient benches run at
ss_cold.

Fix. The stability decks use KLU, which finds every point at all five corners with the same
figures as Sparse where both converge. The noise bench needs Sparse for .noise, so it finds its
closed-loop point with KLU first, through the continuation from 1 mA where needed, and starts the
Sparse deck from those node voltages.
