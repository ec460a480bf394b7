Time step stall at the package node
===================================

Four of the 150 trim samples of one CI run (tt sample 15, ss_cold and ss_hot sample 24, ff_cold
sample 30) stopped with "Timestep too small" on node ``xsupply.package``, the node between the
bench supply's 20 mohm source resistance and its 1 nH package inductor. Two stopped in the
trim reading at 4.35 us, two in the threshold search.

Cause. The node has only a resistor and an inductor on it and no capacitance, so a fast change of
the supply current moves it by a step that the time-step control cannot resolve.

Fix. The package lead has 1 pF to ground at its board end (``cpackage`` in
``benches/lib/bench_supply.spice``). The four samples, run again alone with the same headers,
then finished (thresholds 39.60 mA at ss_cold sample 24, and figures at tt sample 15 and ff_cold
sample 30).
