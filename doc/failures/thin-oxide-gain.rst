First-stage gain with a thin-oxide pair
=======================================

The first stage misses first_stage_gain (at least 60 dB) on the schematic: the stability bench
prints 49.3 dB at ff_hot, 56.5 dB at ff_cold and 56.6 dB at ss_cold.

Cause. With both inputs at VIN, the input pair's Vgs must hold its own vdss, the folding source's
vdss and both margins. A thin-oxide NMOS has a threshold of only 0.13 V to 0.2 V at ff_hot, so the
needed Vgs comes from overdrive, and the pair runs in strong inversion at about 0.6 V of overdrive.
Its transconductance at ff_hot is then 8.4 uS a finger, 17 uS a side, against about 110 uS for a
weak-inversion pair at the same current. The output resistance of the folding branch is about
15 Mohm at ff_hot, set mostly by the folding source and the pair at FB, which sit close to their
saturation voltages. A pair in weak inversion would have the gain but no room at ff_hot (the
headroom record then shows -143 mV on the pair).

Tried. Longer devices in the output branch raised the gain at ff_cold a little each: the PMOS
cascodes from 0.5 um to 2 um (+1 dB), the output cascodes and their reference from 2 um to 4 um
(+0.6 dB), the mirror from 3 um to 6 um at the same W/L (+1.3 dB). Longer folding sources (2 um)
gave nothing at ff_hot, because their smaller headroom cancels the longer channel.

Proposed repair, not built. Shift the pair's gates down with NMOS source followers from GA and GB,
so that a wide pair in weak inversion gets its gain while its source stays low enough for the pair
and the folding source. The followers should run near their zero-temperature-coefficient point,
because the tail at ss_cold leaves a window of about 0.5 V for the followers' and the pair's Vgs
together across the corners. The followers' own mismatch is removed by the auto-zero.
