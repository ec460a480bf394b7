* ELMAS drawn switch Kelvin bench

.include benches/lib/core_load.spice
.include benches/lib/supply.spice

* supply into the VIN end of the array, load on the VCORE end
vsource SOURCE 0 {vdd}
rsource SOURCE VIN 20m
cvin VIN 0 100p
vload ILOAD 0 40m
xload VCORE 0 ILOAD core_load

* the replica carries exactly its share of the load, and the sense tap carries nothing
brep VREP 0 i = 1e-3 * v(ILOAD) * tanh(v(VREP) / 0.1)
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
tran 10n 3u 2.8u 50n
let drop = v(VIN) - v(VCORE)
meas tran drop_v avg drop from=2.8u to=3u
meas tran supply_a avg i(vsource) from=2.8u to=3u
let drop_mv = 1e3 * drop_v
let current_ma = -1e3 * supply_a
echo "drop_mv = $&drop_mv"
echo "current_ma = $&current_ma"
* keep every node, since the sense strip's name comes from the extraction
set filetype=ascii
write kelvin.raw
.endc
.end
