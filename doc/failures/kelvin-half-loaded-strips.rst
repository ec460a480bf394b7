Replica strips carried half the current of a main strip
=======================================================

The replica shares its source strip and its drain strip with off dummies, so each of its strips
carries one finger's current, while every main strip is shared by two conducting fingers. With the
kit generator's full contact and Via1 coverage on every strip, the replica's source and drain each
dropped about 40 uA times the strip resistance less than a main finger's. With the replica at its
share of 40 mA, the voltage from its source strip to the sense strip (then a drain strip fed by one
main finger) was 11.01 mV, against an average main finger drain-source voltage of 10.85 mV (ff_cold,
the first drawn switch, extracted with wire resistance, from a node-voltage run of the kelvin
bench's circuit). Forced to the taps, the replica would have read 1.5% high, and the error of
0.17 mV is well over the 0.1 mV of the Kelvin row.

The replica and the four dummies are now drawn with 45% contact coverage (6 of 14 contacts, on the
same grid as the main strips' contacts, so shared strips stay clean in Cnt.b) and 50% Via1 coverage
(6 of 12), so each of their contacts and vias carries the same current as in a main strip. Their
Metal1 and Metal2 are painted over the whole strip, because the generator shortens the strip metal
with the coverage and left the dummies' gates and the sense strip open in LVS.

The VCORE sense tap first sat on a drain strip that a main finger fed. It now sits on an idle strip
between the replica's drain dummy and the first main drain of the right half, joined to that drain
strip at its end, so it carries no current. The kelvin bench gives 0.017 mV at ff_cold with these
fixes, and 0.0046 mV once the buses were widened (both extracted with wire resistance).
