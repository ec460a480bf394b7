* Bench logic driver

* CONTROL is 0 or 1. The output swings to the pin's supply through 100 ohm, so edges
* are real and the level follows a supply that the bench changes.
.subckt bench_logic OUT SUPPLY VSS CONTROL
blevel LEVEL VSS v = v(SUPPLY, VSS) * max(0, min(1, v(CONTROL)))
rout LEVEL OUT 100
.ends bench_logic
