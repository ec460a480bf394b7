* ELMAS SCR recovery bench

.include spice/elmas.spice
.include spice/elmas_core.spice
.include benches/lib/core_load.spice
.include benches/lib/supply.spice
.include benches/lib/bench_supply.spice
.include benches/lib/guard_bench.spice

* supply with its source impedance and package, ramped up from zero
xsupply VIN 0 bench_supply

* clock stopped after its rising edge at 48.65 us, with PHI_AMP high, until 51.05 us
xbench VIN VCORE TRIP FAULT VSENSE guard_bench clock_stop=48.7u clock_restart=51.05u

* 10 mA background load and an SCR triggered at 16 us
* After the figures are read, about 47 us, the load rises to 20 mA and then steps to 80 mA while
* the clock is stopped.
vload ILOAD 0 pwl(0 10m 48u 10m 48.01u 20m 48.85u 20m 48.86u 80m)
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
save v(VIN) v(VCORE) v(TRIP) v(TRIGGER) i(v.xsupply.vmeter) v(xscr.STATE) v(ILOAD) v(FAULT) v(xbench.CLK) v(xbench.xguard.SW_ON) v(xbench.xguard.PHI_AMP)
* start from zero, because the guard's operating point with the sequencer fails to converge at ss_cold
* The retry after the clock stop comes 10.2 us after the clock starts again, at 61.25 us.
tran 10n 61.7u 0 20n uic

* waveforms for the figures
let vin = v(VIN)
let vcore = v(VCORE)
let trip = v(TRIP)
let trigger = v(TRIGGER)
let isupply = i(v.xsupply.vmeter)
let scr_state = v(xscr.STATE)
let iload = v(ILOAD)
let clk = v(xbench.CLK)
let sw_on = v(xbench.xguard.SW_ON)
let fault = v(FAULT)
let phi_amp = v(xbench.xguard.PHI_AMP)
set wr_singlescale
set wr_vecnames
wrdata scr.dat vin vcore trip trigger isupply scr_state iload clk sw_on fault phi_amp
.endc
.end
