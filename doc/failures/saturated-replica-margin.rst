Sense loop rings with the replica saturated in RAMP
===================================================

With VCORE held at 0.75 V during RAMP and 20 mA flowing, the replica is saturated and its high
output resistance at VREP raises the loop gain by about 16 dB against the 35 mA case (72 dB against
56 dB at 1 kHz, tt). The crossover moved to 2.3 MHz to 4.8 MHz, where the second-stage pole left a
phase margin of only 17 degrees (ff_cold) to 28 degrees (ss_hot). The Miller capacitor was 1.35 pF
and the nulling resistor 10 kohm. All figures here are from the stability bench on the schematic.

The first fix raised the Miller capacitor to 5.4 pF and the nulling resistor to 20 kohm, which gave
67 degrees to 75 degrees. The slower loop then lagged at the end of the soft start, when the switch
drop collapses while the loop still holds VREP low, so the replica read high and the guard tripped
in RAMP with 10 mA of load at ff_cold (guard bench) and with 20 mA at ss_cold and 1.08 V (load_steps
bench), both in the whole sign-off run. The capacitor alone, at 5.4 pF, had reached only 42 degrees.

The Miller capacitor is back at 1.35 pF, and the nulling resistor is now 30 kohm, which places a
left-half-plane zero near the saturated-replica crossover without slowing the loop. The saturated
margin is 47.9 degrees (ff_hot) to 56.5 degrees (ss_cold), the 1 mA and 35 mA margins stay above
75 degrees, and the guard at ff_cold and the load steps at ss_cold pass again.
