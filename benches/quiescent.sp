* ELMAS quiescent current bench

.include spice/elmas.spice
.include spice/elmas_core.spice
.include benches/lib/core_load.spice
.include benches/lib/supply.spice
.include benches/lib/guard_bench.spice

* supply with its source impedance, ramped up from zero
vsource SOURCE 0 pwl(0 0 100n {vdd})
rsource SOURCE VIN 20m
* on-chip decoupling at the pin; a bare 20 mohm node stalls the time step at the comparator edge
cvin VIN 0 100p
xbench VIN VCORE TRIP VSENSE guard_bench

* no load beyond the decoupling
vload ILOAD 0 0
xload VCORE 0 ILOAD core_load

.control
save v(VIN) i(vsource) v(xbench.xguard.SW_FULL)
* start from zero, because the guard's operating point with the sequencer fails to converge at ss_cold
tran 10n 21.5u 0 20n uic

* waveforms for the figures
let vin = v(VIN)
let isupply = -i(vsource)
let sw_full = v(xbench.xguard.SW_FULL)
set wr_singlescale
set wr_vecnames
wrdata quiescent.dat vin isupply sw_full
.endc
.end
