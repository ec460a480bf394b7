First-stage gain with a thin-oxide pair
=======================================

With the strong-inversion pair, the first stage missed first_stage_gain (at least 60 dB): the
stability bench printed 48.8 dB at ff_hot, 56.5 dB at ff_cold and 56.6 dB at ss_cold on the
schematic, and 48.8 dB at ff_hot and 56.5 dB at ff_cold on the extracted cell. The fourth attempt,
at the end of this note, meets the row at every corner and is the built design.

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

The level shift with a moderate pair was the most promising way to the gain, but it still needed
about 4 dB at ff_hot from the output branch, so the third attempt was not kept.

Fourth attempt, met
-------------------

The output branch was given its resistance back in three steps, explored on the schematic with the
stability bench at ff_hot and then at the other corners. The followers (then W 1 um, L 1 um) and a
moderate pair (W 1 um, L 4 um a finger) with folding sources 2 um long gave 53.2 dB at ff_hot.

1. PMOS cascodes four times wider (W 32 um a side) lower their vdss from 0.196 V to 0.157 V at
   ff_hot, and with the folding sources back at 1 um and the cascode reference widened with them
   the gain rose to 55.2 dB. Folding sources 2 um long had kept only 39 mV of room under the cascode.
2. Five folding fingers a side instead of six leave about 1 uA in the output branch instead of
   2.4 units, which raises the resistance of the NMOS side (M8B has a gm/gds of only about 40 at
   L 4 um) and of the folding node. This gave 57.2 dB at ff_hot and 64.8 dB at ff_cold, but
   57.8 dB at ss_hot, where the tail had only 3 mV left.
3. Wider followers (smaller Vgs) gave the tail 70 mV at ss_hot, and RN was cut from 2.0 to 1.6
   times the bias cell's resistor to give M8B room at ss_hot. This reached 59.2 dB at ff_hot and
   58.6 dB at ss_hot.

The remaining gain came from a wider pair, and the saturated-replica margin limited how wide.
With a Miller capacitor of 1.35 pF and 60 kohm, the margin at ff_cold was 56.9 deg with W 1.5 um a
finger, 47.0 deg with W 2 um and 32.8 deg with W 3 um. The nulling resistor and the Miller capacitor restore it: 60 kohm gave 50.9 deg at
ff_hot where 40 kohm gave 43.1 deg, while 80 kohm fell to 22.8 deg at ff_cold. With W 2 um, a
Miller capacitor of 1.7 pF and 50 kohm, the margin is 66.6 deg at ff_cold and 69.4 deg at ff_hot,
and the trip response does not move (1.25 us at ff_hot, 1.26 us at ss_hot). Longer output cascodes
(L 8 um) gave another 1 dB at ss_hot but cost 5 deg of that margin, so they were not kept.

The offset bench then failed. The reconnection kick on the follower gate grew from 1.3 mV to
1.5 mV in four of five samples at ss_cold on the strong-inversion pair to 2.5 mV to 4.9 mV with followers of
W 4 um and L 1 um (reconnection_kick_gate 10.2 mV at 3 sigma of 5 samples, limit 8 mV), and it was
worse with smaller followers (15.8 mV with W 2 um, L 0.5 um). Neither a stronger nulling pair
(three units, 9.0 mV), narrower cascodes (8.9 mV), a narrower pair (7.4 mV) nor the Miller
capacitor (9.9 mV with the old one) changed it much, and the followers alone on the old pair
raised every sample by 1 mV to 3 mV. The kick comes from the floating gates GA and GB in the gap
before PHI_AMP. Switch injection there moves them against the followers' own gate capacitance,
and O1 drifts 0.2 V before the stage link closes and shares its charge with X2. Followers with four
fingers of the pair's size (W 2 um, L 4 um each) hold GA and GB, and the kick fell below the old
design's (4.7 mV at ff_cold against 6.3 mV for the strong-inversion pair, 5 samples each).

The built design has, on each side, a follower of four fingers W 2 um, L 4 um with a one-unit sink,
a pair of two fingers W 2 um, L 4 um, five folding fingers W 8 um, L 1 um and six cascode fingers
W 4 um, L 2 um, with six reference fingers (MPC) of the cascodes' size. RN is 360 um long, RZ 100 um
(50 kohm), and the Miller capacitor is two 24 um plates in parallel (1.7 pF), because the kit's MIM
stops at 30 um a side. The output cascodes, the mirror and RP are unchanged.

.. list-table:: Stability bench, built design
   :header-rows: 1

   * - Corner
     - gain1_db, schematic
     - gain1_db, extracted
     - pm_sat_deg, extracted
     - pm_null_deg, extracted
   * - tt
     - 66.2
     - 66.19
     - 69.27
     - 75.4
   * - ss_cold
     - 66.1
     - 66.08
     - 73.22
     - 72.84
   * - ss_hot
     - 61.9
     - 61.89
     - 75.99
     - 76.75
   * - ff_cold
     - 67.5
     - 67.5
     - 55.68
     - 72.76
   * - ff_hot
     - 61.5
     - 61.41
     - 61.07
     - 72.88

The sense-loop margins at 1 mA and 35 mA stay between 87 deg and 91 deg. On the extracted cell the
offset bench with 5 samples gives reconnection_kick_gate 3.0 mV (ff_cold) and 2.0 mV (ss_cold) at
3 sigma, offset_after_autozero -0.13 mV and residual_change -0.044 mV (ss_cold), and the trip bench
gives 1.26 us at ss_hot and 1.26 us at ff_hot. The headroom record (schematic) has no device below
its vdss that was not below it before. The worst first-stage margin is 32 mV (the mirror diode M7A
at ff_hot, which carries less current now), against 29 mV before. The 30-sample offset rows were
not run here.
