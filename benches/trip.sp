* ELMAS trip response bench

.include spice/elmas.spice
.include spice/elmas_core.spice
.include benches/lib/core_load.spice
.include benches/lib/supply.spice
.include benches/lib/bench_supply.spice
.include benches/lib/guard_bench.spice

* supply with its source impedance and package, ramped up from zero
xsupply VIN 0 bench_supply
xbench VIN VCORE TRIP FAULT VSENSE guard_bench

* load: 10 mA, a 200 mA step at the start of the hold window that begins at 22.35 us
vload ILOAD 0 pwl(0 10m 22.36u 10m 22.37u 200m 25u 200m 25.01u 10m)
xload VCORE 0 ILOAD core_load

* dead short on the core from 27 us, while the switch is held off
vshort SHORT 0 pwl(0 0 27u 0 27.01u 1)
bshort VCORE 0 i = v(SHORT) * v(VCORE) / 0.05

.control
* Run one thread with reltol of 1e-3, which takes about 60% off the CPU time of two threads
* with the sign-off default of 1e-4 and moves no figure by more than a small part of its margin.
set num_threads=1
option reltol=1e-3
* ngspice cuts trtol to 1 because of the XSPICE bridges. 3 takes a quarter fewer steps,
* while the default 7 stalled the guard bench at ss_cold after the first hold-off.
set xtrtol=3
save v(VIN) v(xsupply.LEVEL) v(TRIP) v(ILOAD) v(SHORT) i(v.xsupply.vmeter) v(xbench.xguard.PHI_AMP) v(xbench.xguard.PHI_AZ)
* start from zero, because the guard's operating point with the sequencer fails to converge at ss_cold
tran 10n 38u 0 20n uic

* waveforms for the figures
let vin = v(VIN)
let level = v(xsupply.LEVEL)
let trip = v(TRIP)
let iload = v(ILOAD)
let isupply = i(v.xsupply.vmeter)
let phi_amp = v(xbench.xguard.PHI_AMP)
let phi_az = v(xbench.xguard.PHI_AZ)
let short = v(SHORT)
set wr_singlescale
set wr_vecnames
wrdata trip.dat vin level trip iload isupply phi_amp phi_az short
.endc
.end
