* ELMAS SCR recovery bench

.include spice/elmas.spice
.include spice/elmas_core.spice
.include benches/lib/core_load.spice
.include benches/lib/supply.spice
.include benches/lib/bench_supply.spice
.include benches/lib/guard_bench.spice

* supply with its source impedance and package, ramped up from zero
xsupply VIN 0 bench_supply
xbench VIN VCORE TRIP FAULT VSENSE guard_bench

* 10 mA background load and an SCR triggered at 16 us
vload ILOAD 0 10m
xload VCORE 0 ILOAD core_load
vtrigger TRIGGER 0 pwl(0 0 16u 0 16.01u 1 16.05u 1 16.06u 0)
xscr VCORE 0 TRIGGER core_scr

.control
* Run one thread with reltol of 1e-3, which takes about 60% off the CPU time of two threads
* with the sign-off default of 1e-4 and moves no figure by more than a small part of its margin.
set num_threads=1
option reltol=1e-3
* ngspice cuts trtol to 1 because of the XSPICE bridges. 3 takes a quarter fewer steps,
* while the default 7 stalled the guard bench at ss_cold after the first hold-off.
set xtrtol=3
save v(VIN) v(VCORE) v(TRIP) v(TRIGGER) i(v.xsupply.vmeter) v(xscr.STATE)
* start from zero, because the guard's operating point with the sequencer fails to converge at ss_cold
tran 10n 50u 0 20n uic

* waveforms for the figures
let vin = v(VIN)
let vcore = v(VCORE)
let trip = v(TRIP)
let trigger = v(TRIGGER)
let isupply = i(v.xsupply.vmeter)
let scr_state = v(xscr.STATE)
set wr_singlescale
set wr_vecnames
wrdata scr.dat vin vcore trip trigger isupply scr_state
.endc
.end
