Current ratios set by width are wrong in narrow devices
======================================================

Mirrors whose ratio was set by the width of a single device did not give the drawn ratio,
because the narrow-width effect of the kit's MOS models moves the threshold voltage of narrow
devices. Every ratioed device in the sense amplifier, comparator and bias is now a number of equal
fingers of one unit width (set by ``ng``), so the ratio is a count of identical fingers.
