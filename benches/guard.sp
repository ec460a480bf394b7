* ELMAS whole-guard function bench

.include spice/elmas.spice
.include spice/elmas_core.spice
.include benches/lib/core_load.spice
.include benches/lib/supply.spice
.include benches/lib/bench_supply.spice
.include benches/lib/guard_bench.spice

* supply with its source impedance and package, ramped up from zero
xsupply VIN 0 bench_supply

xbench VIN VCORE TRIP FAULT VSENSE guard_bench

* load: 10 mA, a 60 mA pulse at 18 us, then 60 mA from 46 us on
vload ILOAD 0 pwl(0 10m 18u 10m 18.01u 60m 20u 60m 20.01u 10m 46u 10m 46.01u 60m)
xload VCORE 0 ILOAD core_load

.control
* Run one thread with reltol of 1e-3, which takes about 60% off the CPU time of two threads
* with the sign-off default of 1e-4 and moves no figure by more than a small part of its margin.
set num_threads=1
option reltol=1e-3
* ngspice cuts trtol to 1 because of the XSPICE bridges. 3 takes a quarter fewer steps,
* while the default 7 stalled the guard bench at ss_cold after the first hold-off.
set xtrtol=3
save v(VIN) v(VCORE) v(TRIP) v(ILOAD) v(xbench.xguard.SW_FULL) v(xbench.xguard.SW_ON) v(FAULT)
* start from zero, because the guard's operating point with the sequencer fails to converge at ss_cold
tran 10n 70u 0 20n uic

* waveforms for the figures
let vin = v(VIN)
let vcore = v(VCORE)
let trip = v(TRIP)
let iload = v(ILOAD)
let sw_full = v(xbench.xguard.SW_FULL)
let sw_on = v(xbench.xguard.SW_ON)
let fault = v(FAULT)
set wr_singlescale
set wr_vecnames
wrdata guard.dat vin vcore trip iload sw_full sw_on fault
.endc
.end
