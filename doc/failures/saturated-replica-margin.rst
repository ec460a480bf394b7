Sense loop rings with the replica saturated in RAMP
===================================================

With VCORE held at 0.75 V during RAMP and 20 mA flowing, the replica is saturated and its high
output resistance at VREP raises the loop gain by about 16 dB against the 35 mA case (72 dB against
56 dB at 1 kHz, tt). The crossover moved to 2.3 MHz to 4.8 MHz, where the second-stage pole left a
phase margin of only 17 degrees (ff_cold) to 28 degrees (ss_hot), from the stability bench on the
schematic.

The Miller capacitor was raised from 1.35 pF to 5.4 pF, and the nulling resistor from 10 kohm to
20 kohm, which is about twice 1/gm of the second stage and places a left-half-plane zero near the
new crossover. The saturated-replica margin is now 67 degrees to 75 degrees over the five corners,
the 1 mA and 35 mA margins stay above 86 degrees, and the trip response at tt grew from 1.10 us to
1.30 us. A first try with the capacitor alone reached only 42 degrees at ff_cold.
