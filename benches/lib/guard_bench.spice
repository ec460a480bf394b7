* Whole-guard bench fixture

* Reference, clock, reset and the default trim code 8 around the guard. The deck adds the
* supply and the load. Clock and reset enter through 50 ohm with 2 ns edges.
* A deck can stop the clock low after its last rising edge before clock_stop and start it again
* with a rising edge at clock_restart. Keep clock_restart on the 100 ns grid that starts at 50 ns,
* so the restarted clock keeps its phase. The defaults lie beyond every run.
.subckt guard_bench VIN VCORE TRIP FAULT VSENSE params: clock_stop=1 clock_restart=1
iref 0 IREF 10u

* clock, as a pulse train that ends and a second one in series that starts again
vclock CLOCK RESTARTED pulse(0 {vdd} 50n 2n 2n 48n 100n {floor((clock_stop - 50n) / 100n) + 1})
vrestart RESTARTED 0 pulse(0 {vdd} {clock_restart} 2n 2n 48n 100n)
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

xguard VIN 0 VCORE IREF CLK RST_N TRIM3 TRIM2 TRIM1 TRIM0 VSENSE TRIP FAULT elmas
xctrip TRIP 0 cparasitic C=10f
xcfault FAULT 0 cparasitic C=10f
.ends guard_bench

.model elmas_sequencer_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/elmas_sequencer.vvp"]
