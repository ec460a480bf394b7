Top-metal buses wider than 30 um need slits
===========================================

The first attempt to cut the bus term of the Kelvin error widened the stepped VIN and VCORE buses to
43 um at their wide ends. The kit's deck then reported Slt.c on TopMetal1 and TopMetal2, which asks
for slits in any line wider than 30 um. The buses now step from 2.2 um to 29.2 um, which keeps them
whole and still leaves the middle row only 0.037 mV over the average by the hand estimate in
doc/layout.rst.
