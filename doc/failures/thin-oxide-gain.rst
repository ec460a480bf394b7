First-stage gain with a thin-oxide pair
=======================================

The first stage misses first_stage_gain (at least 60 dB) on the schematic: the stability bench
prints 48.8 dB at ff_hot, 56.5 dB at ff_cold and 56.6 dB at ss_cold. On the extracted cell it
prints 48.8 dB at ff_hot and 56.5 dB at ff_cold.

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

Level shift, tried on the schematic and not kept. NMOS source followers from GA and GB (W 1 um,
L 1 um, one bias unit each) shift the pair's gates down, so that a wide pair in weak inversion has
room at VIN. With a pair of W 4 um and L 1 um a half, the headroom record showed the pair 212 mV
over its vdss at ff_hot and the tail 150 mV at ss_cold, and the stability bench printed 57.4 dB of
first-stage gain at ff_hot. The higher transconductance speeds up the loop, though, and the
saturated-replica phase margin fell to 41.6 deg at ff_hot. With a pair 2 um long and folding
sources 2 um long, the gain rose to 58.7 dB at ff_hot and 66.4 dB at ff_cold, while the
saturated-replica margin fell to 32.5 deg and 27.1 deg. A nulling resistor of 80 kohm, tried together with
PMOS cascodes 4 um long, made that margin worse (5.9 deg at ff_hot, -22.9 deg at ff_cold) and was
not studied further. A moderate pair behind the followers (W 2 um, L 4 um a half) with folding sources 2 um long kept
the phase margin: the stability bench printed 55.7 dB of gain and 57.6 deg of saturated-replica
margin at ff_hot, and 62.4 dB and 56.8 deg at ff_cold. At ff_hot the folding source then limits
the gain, because it sits only 43 mV over its vdss (gm/gds of 67) under the PMOS cascode, whose
drain is held by O1 at the second stage's input level.

The level shift with a moderate pair is the most promising way to the gain. It still needs about
4 dB at ff_hot from the output branch (more room for the folding source, wider and longer PMOS
cascodes), and it adds two followers and two bias units to the layout. It is therefore left open,
and the cell stays on the strong-inversion pair.
