Comparator bench stalls at its output edge
==========================================

With the reference at 0.19 V (the tap of code 0) and a 200 ns input step, the comparator bench
stopped at ss_cold with "timestep too small ... trouble with node vin" at 494.9 us of the slow
triangle, where the output rises. Its VIN was a bare node behind the 20 mohm source, so the
current step of the output edge had no capacitance to integrate, as in the offset bench before.
The bench now puts the same 100 pF of on-chip decoupling on VIN as the other benches, and prints
the delay of that case (delay_low_ref_ns, 182.6 ns at ss_cold, schematic) beside the row's own
case, whose figures at ss_cold are unchanged (148.09 ns).
