* ELMAS quiescent current bench

.include spice/elmas.spice
.include spice/elmas_core.spice
.include benches/lib/core_load.spice
.include benches/lib/supply.spice
.include benches/lib/bench_supply.spice
.include benches/lib/guard_bench.spice

* supply with its source impedance and package, ramped up from zero
xsupply VIN 0 bench_supply
xbench VIN VCORE TRIP FAULT VSENSE guard_bench

* no load beyond the decoupling
vload ILOAD 0 0
xload VCORE 0 ILOAD core_load

.control
* Run one thread with reltol of 1e-3, which takes about 60% off the CPU time of two threads
* with the sign-off default of 1e-4 and moves no figure by more than a small part of its margin.
set num_threads=1
option reltol=1e-3
* ngspice cuts trtol to 1 because of the XSPICE bridges. With reltol of 1e-3 that stalled this
* bench at tt at 3.8 us, and 3 runs it, as in the other whole-guard benches.
set xtrtol=3
save v(VIN) i(v.xsupply.vmeter) v(xbench.xguard.SW_FULL)
* start from zero, because the guard's operating point with the sequencer fails to converge at ss_cold
tran 10n 21.5u 0 20n uic

* waveforms for the figures
let vin = v(VIN)
let isupply = i(v.xsupply.vmeter)
let sw_full = v(xbench.xguard.SW_FULL)
set wr_singlescale
set wr_vecnames
wrdata quiescent.dat vin isupply sw_full
.endc
.end
