* ELMAS bias start-up bench

* supply ramp from the bench, 20 mohm source
.param ramp=1u
vsource SOURCE 0 pwl(0 0 {ramp} {vdd})
rsource SOURCE VIN 20m

xbias VIN 0 IB_SA IB_CMP IB_GD elmas_bias

* receiving diodes, copied from the sense amplifier, comparator and gate driver
vsense IB_SA SENSE_D 0
xmsense SENSE_D SENSE_D SENSE_S 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xmsense0 SENSE_S SENSE_S 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
vcomparator IB_CMP COMPARATOR_D 0
xmcomparator COMPARATOR_D COMPARATOR_D 0 0 sg13_lv_nmos w=2u l=4u ng=1 m=1
vdriver IB_GD DRIVER_D 0
xmdriver DRIVER_D DRIVER_D 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

.control
set num_threads=1
save time i(vsense) i(vcomparator) i(vdriver) i(vsource) v(xbias.DET)
let settle_limit = 0.05
let wait = 50u

* fast ramp, then slow ramp
foreach ramp_s 1u 100u
  alterparam ramp=$ramp_s
  reset
  let ramp_end = $ramp_s
  let stop = ramp_end + wait
  tran 20n $&stop 0 50n

  * last time any output sits outside 5% of its end value
  let last = length(time) - 1
  let outside_last = 0
  foreach branch vsense vcomparator vdriver
    let current = i($branch)
    let final = current[last]
    let outside = abs(current - final) gt settle_limit * abs(final)
    let outside_last = max(outside_last, vecmax(outside * time))
    let ib_ua = 1e6 * final
    echo "ib_ua = $&ib_ua"
  end
  let settle_us = 1e6 * max(0, outside_last - ramp_end)
  let supply_ua = -1e6 * i(vsource)[last]
  let det_v = v(xbias.DET)[last]
  echo "settle_us = $&settle_us"
  echo "supply_ua = $&supply_ua"
  echo "start-up sense node at the end: $&det_v V"
end
.endc
.end
