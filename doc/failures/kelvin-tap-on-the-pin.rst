Sense port read at the VCORE pin in the resistance extraction
=============================================================

VCORE_SENSE and VCORE are one net, so the schematic ties them with a well tie, which is a wire in
LVS. In the netlist with wire resistance, signoff then joins every later port of a net to the first
one's node through 1 mohm. VCORE_SENSE therefore sat on the VCORE pin at the far end of the VCORE
bus, and the first kelvin bench printed V(VREP) - V(VCORE_SENSE) = 1.94 mV at ff_cold, which is the
bus drop and says nothing about the tap.

The kelvin bench now writes every node voltage, and `elmas.kelvin` reads the sense strip's voltage
at the diffusion of the dummy that joins VREP to that strip. The strip carries no current, so its
diffusion and the tap are at one voltage.
