Saturated-replica margin on the extracted sense amplifier
=========================================================

With the sense amplifier extracted, the stability bench gave a saturated-replica phase margin of
41.4 degrees at ff_cold, 42.9 degrees at ff_hot and 42.6 degrees at ss_cold, against 53.8, 53.9 and
71.6 degrees on the schematic. Removing the extracted wiring capacitors of the sense amplifier
alone brought ff_cold back to 54.6 degrees, and removing them net by net showed the loss spread
over the folding nodes (3 degrees), O1 (2 degrees), OUT2 and X2. The largest single couplings came
from rails that ran side by side across the cell: O1 beside OUT2 (16 fF), X2 beside FG (11 fF),
X2 beside NB (20 fF) and CA beside O1 (14 fF).

A larger nulling resistor (55 kohm) and a smaller one (30 kohm) both made it worse, and the kit's
MIM generator stops at 30 um, so the Miller capacitor could not grow in one device. The rails were
reordered so that the second stage's input and output, the follower gate and O1 sit beside supply,
input or reference lines, the top channel's pitch went to 0.9 um, and the left-edge trunks of X2,
FG, OUT2 and O1 sit between quiet ones. The extracted margins are now 45.6 degrees (ff_cold),
46.3 degrees (ff_hot), 53.0 degrees (ss_cold), 60.8 degrees (ss_hot) and 53.3 degrees (tt).
