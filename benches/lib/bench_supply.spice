* Bench supply

* The source ramps up from zero over 100 ns at the start of every run and settles at LEVEL,
* which a bench can alter (vlevel). Its 20 mohm source impedance, 1 nH and 0.1 ohm of package
* and 100 pF of decoupling at the pin feed VIN. The package lead has 1 pF to ground at its board
* end, because without it the node between the source and the inductor stalls the time step.
* The supply current, positive out of the source, is i(v.NAME.vmeter).
.subckt bench_supply VIN VSS
vlevel LEVEL VSS {vdd}
bsource SOURCE VSS v = v(LEVEL, VSS) * min(1, time / 100n)
vmeter SOURCE METER 0
rsource METER PACKAGE 20m
lpackage PACKAGE BOND 1n
cpackage PACKAGE VSS 1p
rpackage BOND VIN 0.1
cpin VIN VSS 100p
.ends bench_supply
