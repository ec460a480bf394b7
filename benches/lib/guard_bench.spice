* Whole-guard bench fixture

* Reference, clock, reset and the default trim code 8 around the guard. The deck adds the
* supply and the load. Clock and reset enter through 50 ohm with 2 ns edges.
.subckt guard_bench VIN VCORE TRIP VSENSE
iref 0 IREF 10u
vclock CLOCK 0 pulse(0 {vdd} 50n 2n 2n 48n 100n)
rclock CLOCK CLK 50
vreset RESET 0 pwl(0 0 200n 0 202n {vdd})
rreset RESET RST_N 50

* code 8
vone ONE 0 1
vzero ZERO 0 0
xtrim3 TRIM3 VIN 0 ONE bench_logic
xtrim2 TRIM2 VIN 0 ZERO bench_logic
xtrim1 TRIM1 VIN 0 ZERO bench_logic
xtrim0 TRIM0 VIN 0 ZERO bench_logic

xguard VIN 0 VCORE IREF CLK RST_N TRIM3 TRIM2 TRIM1 TRIM0 VSENSE TRIP elmas
xctrip TRIP 0 cparasitic C=10f
.ends guard_bench

.model elmas_sequencer_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/elmas_sequencer.vvp"]
