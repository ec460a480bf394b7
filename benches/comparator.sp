* ELMAS comparator bench

* supply and bias from the real bias cell
vsource SOURCE 0 {vdd}
rsource SOURCE VIN 20m
* on-chip decoupling at the pin; a bare 20 mohm node stalls the time step at the output edge
cvin VIN 0 100p
vcomparator VIN VIN_COMPARATOR 0
xbias VIN 0 IB_SA IB_CMP IB_GD elmas_bias
xsense IB_SA IB_SA 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xdriver IB_GD IB_GD 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* reference and input through 1 kohm, the input a slow triangle or a step up and down
.param inn=0.25 span=0.02 rate=0.05 hold=20u
.param ramp_time={2*span/rate*1e-3}
.param t1={hold} v0={inn-span} v1={inn-span}
.param t2={hold+ramp_time} v2={inn+span}
.param t3={hold+2*ramp_time} v3={inn-span}
.param t4={hold+2*ramp_time+1u} v4={inn-span}
vinn INN_SOURCE 0 {inn}
rinn INN_SOURCE INN 1k
vinp INP_SOURCE 0 pwl(0 {v0} {t1} {v1} {t2} {v2} {t3} {v3} {t4} {v4})
rinp INP_SOURCE INP 1k

xcomparator INP INN IB_CMP VIN_COMPARATOR 0 OUT elmas_comparator
xwire OUT 0 cparasitic C=10f

.control
set num_threads=1
save time v(INP) v(INN) v(OUT) i(vcomparator)
let half = 0.5 * @vsource[dc]
let inn = 0.25
let span = 0.02
let rate = 0.05
let ramp_time = 2 * span / rate * 1e-3

* trip points on a 50 uV/us triangle, slow enough for a ramp error near 20 uV
let stop = 20u + 2 * ramp_time
tran 50n $&stop 0 200n
meas tran rise_at when v(OUT)=half rise=1 > /dev/null
meas tran fall_at when v(OUT)=half fall=1 > /dev/null
meas tran inp_rise find v(INP) at=rise_at > /dev/null
meas tran inp_fall find v(INP) at=fall_at > /dev/null
meas tran inn_dc find v(INN) at=10u > /dev/null
meas tran supply_low avg i(vcomparator) from=10u to=20u > /dev/null
let top = 20u + ramp_time
let top_start = top - 10u
meas tran supply_high avg i(vcomparator) from=top_start to=top > /dev/null
let rise_trip_mv = 1e3 * (inp_rise - inn_dc)
let fall_trip_mv = 1e3 * (inp_fall - inn_dc)
let hysteresis_pct = 100 * (inp_rise - inp_fall) / inn_dc
let supply_ua = 1e6 * max(supply_low, supply_high)
echo "rise_trip_mv = $&rise_trip_mv"
echo "fall_trip_mv = $&fall_trip_mv"
echo "hysteresis_pct = $&hysteresis_pct"
echo "supply_ua = $&supply_ua"

* delay from below the falling point to 10% above the reference, then 2 us later the fall
* to 0 V that the cut gives when the replica turns off with the switch
alterparam v0={0.9*inn}
alterparam v1={0.9*inn}
alterparam t2={hold+10n}
alterparam v2={1.1*inn}
alterparam t3={hold+2u}
alterparam v3={1.1*inn}
alterparam t4={hold+2u+10n}
alterparam v4=0
reset
tran 1n 23u 0 2n
meas tran step_at when v(INP)=inn rise=1 > /dev/null
meas tran out_at when v(OUT)=half rise=1 > /dev/null
let delay_ns = 1e9 * (out_at - step_at)
echo "delay_ns = $&delay_ns"
meas tran cut_at when v(INP)=inn fall=1 > /dev/null
meas tran out_fall_at when v(OUT)=half fall=1 td=21u > /dev/null
let fall_delay_ns = 1e9 * (out_fall_at - cut_at)
echo "fall_delay_ns = $&fall_delay_ns"

* same at code 0's reference with 200 ns edges, the slowest case of the threshold search
alterparam inn=0.19
alterparam v0={0.9*inn}
alterparam v1={0.9*inn}
alterparam t2={hold+200n}
alterparam v2={1.1*inn}
alterparam v3={1.1*inn}
alterparam t3={hold+10u}
alterparam t4={hold+11u}
alterparam v4={1.1*inn}
reset
tran 1n 25u 0 2n
meas tran low_step_at when v(INP)=0.19 rise=1 > /dev/null
meas tran low_out_at when v(OUT)=half rise=1 > /dev/null
let delay_low_ref_ns = 1e9 * (low_out_at - low_step_at)
echo "delay_low_ref_ns = $&delay_low_ref_ns"
.endc
.end
