A second transient with d_cosim hangs
=====================================

With the sequencer in Icarus through d_cosim, a second ``tran`` in the same ngspice process never
returned. Each whole-guard bench therefore runs exactly one transient that holds all of its events
(trip, hold-off, retry and the review cases), and the figures are read from that one waveform.
