* ELMAS trip response at 1.5 times the threshold

.include spice/elmas.spice
.include spice/elmas_core.spice
.include benches/lib/core_load.spice
.include benches/lib/supply.spice
.include benches/lib/bench_supply.spice
.include benches/lib/guard_bench.spice

* step time in the first frame in ON, which starts at 15.95 us
* make overdrive sets step_at with --at to the middle of the model's slowest window at each
* corner. The default lies in that window at tt.
.param step_at=22.1u
.csparam stop={step_at+4u}

* supply with its source impedance and package, ramped up from zero
xsupply VIN 0 bench_supply
xbench VIN VCORE TRIP FAULT VSENSE guard_bench

* load: 10 mA, then 60 mA from step_at on
vload ILOAD 0 pwl(0 10m {step_at} 10m {step_at+10n} 60m)
xload VCORE 0 ILOAD core_load

.control
* solver settings of the trip bench
set num_threads=1
option reltol=1e-3
set xtrtol=3
save v(VIN) v(ILOAD) i(v.xsupply.vmeter) v(xbench.xguard.PHI_AMP) v(xbench.xguard.SW_ON) v(xbench.xguard.SW_FULL)
* start from zero, as the trip bench does
tran 10n $&stop 0 20n uic

* waveforms for the figures
let vin = v(VIN)
let iload = v(ILOAD)
let isupply = i(v.xsupply.vmeter)
let phi_amp = v(xbench.xguard.PHI_AMP)
let sw_on = v(xbench.xguard.SW_ON)
let sw_full = v(xbench.xguard.SW_FULL)
set wr_singlescale
set wr_vecnames
wrdata overdrive.dat vin iload isupply phi_amp sw_on sw_full
.endc
.end
