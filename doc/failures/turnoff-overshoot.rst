Fast turn-off lifts VIN through the package
===========================================

With 1 nH and 0.1 ohm of package between the bench source and the pin, the trip bench at tt
(schematic) cut 200 mA in 1.73 ns (90% to 10% of the supply current) and VIN rose 10.1% over the
source. A short deck of the switch and the gate driver alone gave 1.07 ns and 17.1% at ff_cold.
The 40 um pull-up charged the switch gate as fast as it could, so the whole current stopped within
one period of the package's resonance with the 100 pF at the pin.

The pull-up is now a current source of 1.25 mA, a PMOS mirror of 10 bias units that is fed only
while the pull-up is on, with a weak keeper that holds the switch off until the bias has started.
The trip bench now cuts 200 mA in 26.9 ns to 33.7 ns, and VIN rises by at most 1.1% (schematic,
all five corners). The step-to-off time grew by about 60 ns and stays under 1.3 us.
