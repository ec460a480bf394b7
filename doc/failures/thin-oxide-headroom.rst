First stage out of saturation at the supply extremes
====================================================

With both OTA inputs at VIN, the thin-oxide input pair's source sat only 0.36 V below VIN at
ff_hot. The pair's drain is the folding node, which needs about 0.21 V under VIN for the folding
source (its saturation voltage is 0.16 V there), so the pair had 0.19 V against 0.20 V. The mirror
had the same kind of limit: its input node is the mirror's own gate, and a thin-oxide Vgs at ff_hot
(0.22 V) is hardly more than its saturation voltage, so the mirror cascode on that side had a
negative margin (-0.19 V) whatever its gate voltage. Rebiasing alone could not fix either. The
figures are from the headroom record on the schematic.

The input pair and the mirror are now thick-oxide (sg13_hv_nmos), the tail cascode is gone, and
the folding and output cascodes take their gates from low-voltage cascode references (a unit
current through rppd resistors of 1.8 and 1.5 times the bias cell's resistor). The first stage now
has at least 53 mV to spare at every corner and in both phases.

The new follower size (W of 4 um, so that the second stage keeps more room at light load) and the
new pair lowered the saturated-replica phase margin to 43 degrees at ff_hot. The nulling resistor
went from 30 kohm to 40 kohm, which gave 53.8 degrees without slowing the loop. The lower follower
gate at 35 mA then stopped the stability bench's operating point at ss_cold, because its starting
guess was 0.55 V below VDD for both loads. The guess is now 0.4 V below VDD at 1 mA and 0.68 V at
35 mA.
