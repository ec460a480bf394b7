* ELMAS load-step bench

.include spice/elmas.spice
.include spice/elmas_core.spice
.include benches/lib/core_load.spice
.include benches/lib/supply.spice
.include benches/lib/bench_supply.spice
.include benches/lib/guard_bench.spice

* supply with its source impedance and package, ramped up from zero
xsupply VIN 0 bench_supply
xbench VIN VCORE TRIP FAULT VSENSE guard_bench

* load: 20 mA through the restart, then 0 to 20 mA steps with 10 ns edges
* The steps fall at different places of the zeroing frame, one just before PHI_AMP rises
* at 16.55 us and one at the start of the hold window at 22.35 us.
vload ILOAD 0 pwl(0 20m 15u 20m 15.01u 0 16.53u 0 16.54u 20m 18u 20m 18.01u 0
+ 19.5u 0 19.51u 20m 21u 20m 21.01u 0 22.35u 0 22.36u 20m)
xload VCORE 0 ILOAD core_load

.control
* Run one thread with reltol of 1e-3, which takes about 60% off the CPU time of two threads
* with the sign-off default of 1e-4 and moves no figure by more than a small part of its margin.
set num_threads=1
option reltol=1e-3
* ngspice cuts trtol to 1 because of the XSPICE bridges. 3 takes a quarter fewer steps,
* while the default 7 stalled the guard bench at ss_cold after the first hold-off.
set xtrtol=3
save v(VIN) v(VCORE) v(TRIP) v(xbench.xguard.SW_FULL) v(xbench.xguard.SW_ON)
* start from zero, because the guard's operating point with the sequencer fails to converge at ss_cold
tran 10n 25u 0 20n uic

* waveforms for the figures
let vin = v(VIN)
let vcore = v(VCORE)
let trip = v(TRIP)
let sw_full = v(xbench.xguard.SW_FULL)
let sw_on = v(xbench.xguard.SW_ON)
set wr_singlescale
set wr_vecnames
wrdata load_steps.dat vin vcore trip sw_full sw_on
.endc
.end
