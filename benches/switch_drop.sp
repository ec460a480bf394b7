* ELMAS drawn switch drop bench

.include benches/lib/core_load.spice
.include benches/lib/supply.spice

* supply into the VIN end of the array, load on the VCORE end
vsource SOURCE 0 {vdd}
rsource SOURCE VIN 20m
cvin VIN 0 100p
vload ILOAD 0 20m
xload VCORE 0 ILOAD core_load
.ic v(VCORE)={vdd}

* gate driver fully on, biased by its own bias cell
vone ONE 0 1
xswon SW_ON VIN 0 ONE bench_logic
xswfull SW_FULL VIN 0 ONE bench_logic
xbias VIN 0 IB_SA IB_CMP IB_GD elmas_bias
xdriver SW_ON SW_FULL IB_GD VIN 0 GATE VCORE elmas_gate_driver
xswitch GATE VIN VCORE VREP VCORE_SENSE elmas_switch

* the other bias outputs into diodes like the blocks they feed
xdsa IB_SA IB_SA 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1
xdcmp IB_CMP IB_CMP 0 0 sg13_lv_nmos w=1u l=4u ng=1 m=1

* KLU, because the operating point of the switch's resistance network fails at ss_cold with Sparse
.option method=gear reltol=1e-4 klu
.control
* one thread, because a second one costs more CPU time than it saves
set num_threads=1
save v(VIN) v(VCORE) v(GATE) i(vsource)
tran 10n 3u 0 50n
let drop = v(VIN) - v(VCORE)
meas tran drop_v avg drop from=2u to=3u
meas tran supply_a avg i(vsource) from=2u to=3u
meas tran gate_v avg v(GATE) from=2u to=3u
let drop_mv = 1e3 * drop_v
let current_ma = -1e3 * supply_a
echo "drop_mv = $&drop_mv"
echo "current_ma = $&current_ma"
echo "gate_v = $&gate_v"
.endc
.end
