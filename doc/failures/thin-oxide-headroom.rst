First stage out of saturation at the supply extremes
====================================================

With both OTA inputs at VIN, a thin-oxide input pair in weak inversion sat only about 0.3 V below
VIN at its source at ff_hot. The pair's drain is the folding node, which needs about 0.2 V under
VIN for the folding source (its saturation voltage is 0.15 V there), so the pair had 0.19 V
against 0.20 V. The mirror had the same kind of limit: with its gate on the cascode drain, the
mirror input node is a thin-oxide Vgs (0.22 V at ff_hot), which is hardly more than the mirror's
and the cascode's saturation voltages together, so the cascode on that side had -0.19 V whatever
its gate voltage. The figures are from the headroom record on the schematic.

A thick-oxide pair and mirror (sg13_hv_nmos) fixed both, but the specification allows only
sg13_lv MOS, so that revision was undone. The thin-oxide repair is as follows. The pair is narrow
and long (W 0.3 um, L 4 um a half), so strong inversion lifts its Vgs at VIN to 0.75 V at ff_hot.
The folding sources are 1 um long and wide, so their vdss stays near 0.15 V. The folding nodes are
placed by the cascode reference (RP) so that the pair and the folding source split the room at
ff_hot. The mirror's input device is a diode at its own drain (SA) in strong inversion, without a
cascode on the input side, and the output cascode takes its gate from the low-voltage reference
over RN. The first stage now has at least 29 mV to spare at every corner and in both phases, short
of the 50 mV aim, and the narrow pair costs first-stage gain (see "First-stage gain with a
thin-oxide pair").

The earlier changes still hold. The nulling resistor is 40 kohm, which gave the saturated-replica
loop its phase margin without slowing the loop. The stability bench's starting guess for the
follower gate is 0.4 V below VDD at 1 mA and 0.68 V at 35 mA, because the lower follower gate at
35 mA stopped its operating point at ss_cold with one guess for both loads.
