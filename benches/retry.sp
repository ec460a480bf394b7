* ELMAS retry limit bench

.include spice/elmas.spice
.include spice/elmas_core.spice
.include benches/lib/core_load.spice
.include benches/lib/supply.spice
.include benches/lib/bench_supply.spice
.include benches/lib/guard_bench.spice

* supply with its source impedance and package, ramped up from zero
xsupply VIN 0 bench_supply
xbench VIN VCORE TRIP FAULT VSENSE guard_bench

* load: 10 mA through the start-up, then a persisting 120 mA from just after SW_FULL rises at 13.65 us
* 120 mA lies above the doubled threshold of RAMP as well, so every retry trips early in RAMP.
vload ILOAD 0 pwl(0 10m 13.7u 10m 13.71u 120m)
xload VCORE 0 ILOAD core_load

* time held in FAULT, 0.1 V a microsecond
* The run stops on it 12.3 us after FAULT rises, because the time to FAULT varies with the corner.
bheld 0 HELD i = 100n * (v(FAULT) > 0.5 * vdd)
cheld HELD 0 1p

.control
* Run one thread with reltol of 1e-3, as in the other whole-guard benches.
set num_threads=1
option reltol=1e-3
* ngspice cuts trtol to 1 because of the XSPICE bridges, and 3 avoids the stalls that 1 and the
* default 7 gave the whole-guard benches.
set xtrtol=3
save v(VIN) v(TRIP) v(FAULT) v(ILOAD) i(v.xsupply.vmeter) v(xbench.xguard.SW_ON) v(HELD)
* stop 12.3 us into FAULT, or at 100 us if FAULT never rises
stop when v(HELD) > 1.23
* start from zero, because the guard's operating point with the sequencer fails to converge at ss_cold
tran 10n 100u 0 20n uic

* waveforms for the figures
let vin = v(VIN)
let trip = v(TRIP)
let fault = v(FAULT)
let iload = v(ILOAD)
let isupply = i(v.xsupply.vmeter)
let sw_on = v(xbench.xguard.SW_ON)
set wr_singlescale
set wr_vecnames
wrdata retry.dat vin trip fault iload isupply sw_on
.endc
.end
