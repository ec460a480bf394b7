* ELMAS switch drop bench

.include spice/elmas_core.spice
.include benches/lib/core_load.spice
.include benches/lib/supply.spice
.include benches/lib/bench_supply.spice

* supply with its package, ramped up from zero, so the operating point is the dead circuit
xsupply VIN 0 bench_supply
iref 0 IREF 10u
vload ILOAD 0 20m
xload VCORE 0 ILOAD core_load

* driver fully on, sense amplifier amplifying
vone ONE 0 1
vzero ZERO 0 0
xswon SW_ON VIN 0 ONE bench_logic
xswfull SW_FULL VIN 0 ONE bench_logic
xramphi RAMP_HI VIN 0 ZERO bench_logic
xcode3 CODE3 VIN 0 ONE bench_logic
xcode2 CODE2 VIN 0 ZERO bench_logic
xcode1 CODE1 VIN 0 ZERO bench_logic
xcode0 CODE0 VIN 0 ZERO bench_logic
xphiaz PHI_AZ VIN 0 ZERO bench_logic
xphiamp PHI_AMP VIN 0 ONE bench_logic

xcore VIN 0 VCORE IREF VSENSE SW_ON SW_FULL RAMP_HI PHI_AZ PHI_AMP
+ CODE3 CODE2 CODE1 CODE0 TRIP_RAW elmas_core

.option method=gear reltol=1e-4
.control
* one thread, because a second one costs more CPU time than it saves
set num_threads=1
save v(VIN) v(VCORE) i(v.xsupply.vmeter)
tran 10n 3u 0 50n
let drop = v(VIN) - v(VCORE)
meas tran drop_v avg drop from=2u to=3u
meas tran supply_a avg i(v.xsupply.vmeter) from=2u to=3u
let drop_mv = 1e3 * drop_v
let current_ma = 1e3 * supply_a
echo "drop_mv = $&drop_mv"
echo "current_ma = $&current_ma"
.endc
.end
