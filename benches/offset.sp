* ELMAS offset bench

.include spice/elmas_core.spice
.include benches/lib/core_load.spice
.include benches/lib/supply.spice
.include benches/lib/bench_supply.spice

* bench supply with its package, ramped up from zero at the start of each run
* A bare 20 mohm source on the 100 pF pin stalled the time step in some samples.
xsupply VIN 0 bench_supply
iref 0 IREF 10u
vload ILOAD 0 40m
xload VCORE 0 ILOAD core_load

* corner temperature, read by the control section
btemper TEMPER 0 v = temper

* switch on, code 15, phases from the bench
vone ONE 0 1
vzero ZERO 0 0
xswon SW_ON VIN 0 ONE bench_logic
xswfull SW_FULL VIN 0 ONE bench_logic
xramphi RAMP_HI VIN 0 ZERO bench_logic
xcode3 CODE3 VIN 0 ONE bench_logic
xcode2 CODE2 VIN 0 ONE bench_logic
xcode1 CODE1 VIN 0 ONE bench_logic
xcode0 CODE0 VIN 0 ONE bench_logic
vaz AZ 0 pwl(0 1 3.2u 1 3.201u 0 9.2u 0 9.201u 1 9.6u 1 9.601u 0)
* The points after the last PHI_AMP rise add nothing to the waveform. They are breakpoints,
* so the step starts small again across the follower-gate kick, which fg_step reads.
vamp AMP 0 pwl(0 0 3.3u 0 3.301u 1 9.1u 1 9.101u 0 9.7u 0 9.701u 1
+ 9.71u 1 9.72u 1 9.73u 1 9.74u 1 9.75u 1 9.77u 1 9.8u 1)
xphiaz PHI_AZ VIN 0 AZ bench_logic
xphiamp PHI_AMP VIN 0 AMP bench_logic

xcore VIN 0 VCORE IREF VSENSE SW_ON SW_FULL RAMP_HI PHI_AZ PHI_AMP
+ CODE3 CODE2 CODE1 CODE0 TRIP_RAW elmas_core

* This line comes after the global options, so its reltol of 5e-4 is the one in use. With 1e-3,
* one run in 150 stalled at the comparator edge during start-up (ff_cold, sample 22).
.option method=gear reltol=5e-4
.control
* one thread, because a second one costs more CPU time than it saves
set num_threads=1
save v(VCORE) v(xcore.VREP) v(xcore.xsense.FG) v(VSENSE) v(VIN) v(TEMPER) v(xsupply.LEVEL)

* residual at the corner, one frame after zeroing
* Each run starts from zero, because the operating point fails for some mismatch samples at ff_cold.
tran 10n 15.5u 0 30n uic
let error = v(xcore.VREP) - v(VCORE)
meas tran corner_residual avg error from=11.7u to=15.4u
meas tran fg_before find v(xcore.xsense.FG) at=9.69u
meas tran fg_high max v(xcore.xsense.FG) from=9.7u to=10.2u
meas tran fg_low min v(xcore.xsense.FG) from=9.7u to=10.2u
meas tran sense_before find v(VSENSE) at=9.69u
meas tran sense_high max v(VSENSE) from=9.7u to=10.2u
* the larger of the two excursions, with its sign
let fg_up = fg_high - fg_before
let fg_down = fg_low - fg_before
if abs(fg_up) gt abs(fg_down)
  let fg_step = 1e3 * fg_up
else
  let fg_step = 1e3 * fg_down
end
let sense_kick = 1e3 * (sense_high - sense_before)

* the same die at the trim condition
* A corner at 27 C and 1.2 V is the trim condition itself, so its run is not repeated.
let corner_temp = v(TEMPER)[0]
let corner_level = v(xsupply.LEVEL)[0]
if abs(corner_temp - 27) lt 1e-6 and abs(corner_level - 1.2) lt 1e-6
  let trim_residual = corner_residual
  echo "trim_residual = $&trim_residual"
else
  * No reset here. The new temperature takes effect at the next tran, the mismatch stays, and a
  * reset would parse the whole netlist again for about 1.3 s.
  option temp=27
  alter v.xsupply.vlevel dc=1.2
  tran 10n 15.5u 0 30n uic
  let error = v(xcore.VREP) - v(VCORE)
  meas tran trim_residual avg error from=11.7u to=15.4u
end

let residual = 1e3 * tran1.corner_residual
let change = 1e3 * (tran1.corner_residual - trim_residual)
let fg_step_mv = tran1.fg_step
let sense_kick_mv = tran1.sense_kick
echo "residual_mv = $&residual"
echo "residual_change_mv = $&change"
echo "fg_step_mv = $&fg_step_mv"
echo "sense_kick_mv = $&sense_kick_mv"
.endc
.end
