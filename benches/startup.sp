* ELMAS bias start-up bench

* supply from the bench through 20 mohm: a ramp from zero, then dips to 0.6 V and 0.4 V
* with 1 us edges and 10 us at the bottom, each followed by 40 us of normal supply
.param ramp=1u
.param dip1={ramp+40u} dip2={ramp+92u}
vsource SOURCE 0 dc {vdd} pwl(0 0 {ramp} {vdd}
+ {dip1} {vdd} {dip1+1u} 0.6 {dip1+11u} 0.6 {dip1+12u} {vdd}
+ {dip2} {vdd} {dip2+1u} 0.4 {dip2+11u} 0.4 {dip2+12u} {vdd})
rsource SOURCE VIN 20m

xbias VIN 0 IB_SA IB_CMP IB_GD elmas_bias

* The on state of the beta multiplier, as a guess for the operating point that sets each
* branch's nominal current. The transient starts from zero and never sees it.
.nodeset v(xbias.PG)={vdd-0.6} v(xbias.NG)=0.45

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

* Nominal branch currents at this corner, from the DC operating point at full supply
* A branch is judged against its nominal +-5%, never against its own end value, so a bias that
* stays off can't pass. The nominal itself must lie within 1 uA +-30%, the design's spread over
* process, passives and temperature.
op
let sa = 1e6 * i(vsense)
let cmp = 1e6 * i(vcomparator)
let gd = 1e6 * i(vdriver)
let diode = 1e6 * @n.xbias.xmn1.nsg13_lv_nmos[ids]
let resistor = 1e6 * @n.xbias.xmn2.nsg13_lv_nmos[ids]

* Keep the figures in the constant plot, which every later analysis can read
setplot const
let nominal_ib_sa_ua = op1.sa
let nominal_ib_cmp_ua = op1.cmp
let nominal_ib_gd_ua = op1.gd
let nominal_ib_core_diode_ua = op1.diode
let nominal_ib_core_resistor_ua = op1.resistor
let design_ua = 1
let design_spread = 0.3
let tolerance = 0.05
let off_design = 0
foreach branch ib_sa_ua ib_cmp_ua ib_gd_ua ib_core_diode_ua ib_core_resistor_ua
  let nominal = nominal_$branch
  echo "nominal $branch at this corner: $&nominal uA"
  if abs(nominal - design_ua) gt design_spread * design_ua
    let off_design = 1
  end
end
if off_design
  echo "a nominal branch current lies outside 1 uA +-30%, so no settling time is judged"
  quit 1
end

* fast ramp, then slow ramp
foreach ramp_s 1u 100u
  alterparam ramp=$ramp_s
  reset

  * Save after the reset, because a device vector saved before it reads as a scalar
  save time i(vsense) i(vcomparator) i(vdriver) i(vsource) v(xbias.DET)
  + @n.xbias.xmn1.nsg13_lv_nmos[ids] @n.xbias.xmn2.nsg13_lv_nmos[ids]
  let ramp_end = $ramp_s
  let stop = ramp_end + 144u
  tran 20n $&stop 0 50n

  * output branches and the two branches of the core, in uA
  let ib_sa_ua = 1e6 * i(vsense)
  let ib_cmp_ua = 1e6 * i(vcomparator)
  let ib_gd_ua = 1e6 * i(vdriver)
  let ib_core_diode_ua = 1e6 * @n.xbias.xmn1.nsg13_lv_nmos[ids]
  let ib_core_resistor_ua = 1e6 * @n.xbias.xmn2.nsg13_lv_nmos[ids]

  * after the ramp, and after each dip comes back
  let window_us = 40
  let starts = vector(3)
  let starts[0] = ramp_end
  let starts[1] = ramp_end + 52u
  let starts[2] = ramp_end + 104u
  foreach event 0 1 2
    let start = starts[$event]
    let window = (time gt start) and (time le start + 1e-6 * window_us)
    let last_sample = window and (time ge vecmax(window * time))
    let outside_last = 0
    let unsettled = 0
    foreach branch ib_sa_ua ib_cmp_ua ib_gd_ua ib_core_diode_ua ib_core_resistor_ua
      let nominal = nominal_$branch
      let outside = abs($branch - nominal) gt tolerance * nominal
      let outside_last = max(outside_last, vecmax(outside * window * time))
      let unsettled = max(unsettled, vecmax(outside * last_sample))
      let end_value = mean($branch * last_sample) * length(time)
      echo "$branch = $&end_value"
    end

    * An event that never settles prints the whole window, so that the row fails on it. A missing
    * figure would leave the row to the events that did settle.
    if unsettled
      echo "a branch is still outside its nominal +-5% $&window_us us after event $event of the $ramp_s ramp"
      let settle_us = window_us
    else
      let settle_us = 1e-3 * floor(1e9 * max(0, outside_last - start) + 0.5)
    end
    echo "settle_us = $&settle_us"
  end

  * how far each dip pulls the gate driver's bias down
  foreach dip 1 2
    let dip_start = starts[$dip] - 12u
    let in_dip = (time ge dip_start) and (time le dip_start + 12u)
    let lowest = vecmin(ib_gd_ua * in_dip + 1e3 * (1 - in_dip))
    echo "IB_GD falls to $&lowest uA in dip $dip of the $ramp_s ramp"
  end

  let last = length(time) - 1
  let supply_ua = -1e6 * i(vsource)[last]
  let det_v = v(xbias.DET)[last]
  echo "supply_ua = $&supply_ua"
  echo "start-up sense node at the end: $&det_v V"
end
.endc
.end
