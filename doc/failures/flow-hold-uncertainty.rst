Hold buffers from the clock uncertainty
=======================================

The first run of the sequencer's flow had ``set_clock_uncertainty 0.5`` on the clock, which
OpenSTA applies to hold checks as well. With the flow's 0.1 ns hold margin, the clock tree step
found 22 endpoints with hold violations in the synchronisers and counters and inserted 65 hold
buffers, and the routed block ended with 81 repair buffers and 31.3 uW in the flow's own power
metric, which uses the default activity.

A hold check compares one clock edge with itself, so the jitter that the uncertainty stands for
does not apply to it. The uncertainty is now given with ``-setup`` only. The flow then inserts 16
repair buffers, and the worst hold slack is 0.29 ns at the slow corner and 0.12 ns at the fast
corner, both with the 5% derate.
