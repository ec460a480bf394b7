# ELMAS latch-up guard

ELMAS guards the supply of a 1.2 V core domain in IHP SG13G2 against latch-up. A wide PMOS switch
feeds the core supply VCORE from VIN. A replica finger of the same switch carries one thousandth
of the core current, because an auto-zeroed sense amplifier forces the replica drain to the switch
drain. The replica current flows in an rppd sense resistor, and a comparator with hysteresis
compares that voltage with the bench reference current in a matched, trimmed rppd ladder. When the
core current passes 40 mA, the sequencer cuts the switch for 10 us so that a latched parasitic SCR
in the core releases, then turns the switch on again at a limited slew. After the fourth trip in
a row it stops retrying, holds the switch off and raises FAULT until RST_N. The comparator's output
cuts the switch through an asynchronous flop, so the cut needs no clock.

The guard works from 1.08 V to 1.32 V and from -40 C to 125 C. The 10 MHz clock and the 10 uA
reference current come from outside.

```
 VIN ──┬──────────────┬───────────────────────────────┐
       │              │                               │
  elmas_switch        │                          elmas_bias ── 1 uA bias currents
  1000 fingers        │                               │
  + replica finger    │
  GATE ◄──────────────┼── elmas_gate_driver ◄── SW_ON, SW_FULL
       │       │      │
     VCORE    VREP    VCORE_SENSE (Kelvin tap beside the replica)
       │       │      │
       │       │   elmas_sense_amp   folded-cascode OTA, nulling pair on C_az,
       │       ├──►  IN− (VREP_SENSE) held second stage and follower gate
       │       └──   follower source (VREP)
       │          ◄── IN+ (VCORE_SENSE) ◄── PHI_AZ, PHI_AMP
       │               │
       │             SENSE ─────────────── VSENSE (trim pin)
       │               │
       │         elmas_reference     R_sense, ladder and 16-way tap mux
       │               │             ◄── CODE[3:0], RAMP_HI, IREF
       │         elmas_comparator    with hysteresis ── TRIP_RAW
       │               │
       │         elmas_sequencer     (SystemVerilog) ◄── CLK, RST_N, TRIM[3:0] ── TRIP
```

The sense amplifier and the switch are drawn in Magic and simulated from their extracted
netlists. The gate driver, reference, comparator and bias are simulated from their schematics.

| Pin | Direction | Description |
|---|---|---|
| VIN | supply | Input supply, 1.08 V to 1.32 V |
| VSS | ground | Ground |
| VCORE | output | Switched core supply |
| IREF | input | Reference current, 10 uA into the pin |
| CLK | input | 10 MHz clock |
| RST_N | input | Active-low reset, which also clears FAULT |
| TRIM[3:0] | input | Threshold code from the trim |
| VSENSE | output | Sense node, read during trim only |
| TRIP | output | High while the switch is held off after a trip, and in FAULT |
| FAULT | output | High after the fourth trip in a row, until RST_N |

The cut needs no clock, but the sense path does. If CLK stops while PHI_AMP is low, the sense
amplifier stays in its hold and an overcurrent is not seen until CLK runs again, and if CLK stops in
RAMP the threshold stays doubled. A clock monitor for both cases is planned. A supply drop deep
enough to reset the logic clears FAULT.

## Results

The figures below come from the CI run of commit fe7ac19 (`.ci/run` on a clean clone,
2026-12-25), and the later CI runs of a9155c9 and ec5b262 wrote the same figures, byte for byte. In it `signoff run signoff/elmas.toml` judged the rows at the five corners tt,
ss_cold (ss, 1.08 V, -40 C), ss_hot (ss, 1.08 V, 125 C), ff_cold (ff, 1.32 V, -40 C) and ff_hot
(ff, 1.32 V, 125 C) and ended in SIGNOFF PASS: every row was met at every corner, the retry limit
with FAULT among them, and the five planted faults were caught. The sense amplifier and the switch
were simulated extracted (signoff's extraction of the sense amplifier, the switch's own row-merged
extraction) and the other blocks from their schematics, which signoff prints as "met on the
schematic". The worst figure over the corners is given. Sampled rows use 30 fixed-seed mismatch
samples at every corner and give the 3-sigma bound. The datasheet's characteristics table
(`doc/characteristics.rst`) gives the least, typical and greatest figure of every row from the same
run.

| Row | Limit | Worst over corners | Where |
|---|---|---|---|
| Trip threshold after trim, 3 sigma (threshold_trimmed) | 36 to 44 mA | 39.18 to 41.39 mA | ff_hot |
| Untrimmed threshold error, 3 sigma (stretch) | -15% to 15% | -5.03% to 9.15% | ff_hot |
| Sense-amplifier offset after auto-zero, 3 sigma | -1 to 1 mV | -0.158 mV | ss_hot |
| Residual offset change against 27 C and 1.2 V, 3 sigma (own row) | -0.25 to 0.25 mV | -0.062 mV | ss_cold |
| Sense kick at PHI_AMP rise, 3 sigma (own row) | -50 to 50 mV | 2.61 mV | ss_cold |
| Follower-gate step at PHI_AMP rise, 3 sigma (own row) | -8 to 8 mV | 3.51 mV | ff_cold |
| Sense-loop phase margin at 1 mA | at least 45 deg | 89.3 deg | ss_cold |
| Sense-loop phase margin at 35 mA | at least 45 deg | 87.3 deg | ss_hot |
| Nulling-loop phase margin | at least 45 deg | 72.8 deg | ff_cold |
| Phase margin, replica saturated in RAMP (own row) | at least 45 deg | 55.7 deg | ff_cold |
| First-stage gain, from node voltages (own row) | at least 60 dB | 61.4 dB | ff_hot |
| Trip response, 10 to 200 mA step in a hold window | at most 2 us | 1.05 us | ss_hot |
| Cut with CLK stopped, 20 to 80 mA step, to 10% of the peak (own row) | at most 2 us | 0.73 us | ss_hot (held at tt and ss_hot) |
| OFF and the retry after a cut with CLK stopped (own row) | met | met | every corner |
| Turn-off of 200 mA, 90% to 10% (own row) | 20 ns to 40 ns | 26.7 ns to 33.5 ns | ff_hot, ss_cold |
| VIN peak at the trip, over the source (own row) | at most 10% | 1.14% | ff_cold |
| Comparator delay at 10% overdrive (own row) | at most 300 ns | 189 ns | ss_hot |
| False trips, 0 to 20 mA steps and restart, at 1.08 V and 1.32 V | 0 | 0 | every corner |
| Core error 20 us after retry from a latched SCR | at most 2% | 0.55% | ss_hot |
| Latched SCR current over 48.5 mA (own row) | at least 0% | 72.5% | ss_hot |
| Switch drop at 20 mA | at most 50 mV | 11.8 mV | ss_hot |
| Function: trip, 10 us hold-off, retry and restart | met | met | every corner |
| Retry into a persisting overcurrent or a dead short ends in OFF (own rows) | met | met | every corner |
| Retry limit: three retries, FAULT at the fourth trip, held 12 us (retry_limit) | met | met, FAULT 34.6 us to 40.0 us after the overcurrent began | every corner |
| VCORE within 2% of VIN before SW_FULL at the retry (own row) | at least 0 us | 6.41 us | ss_cold |
| Bias within its nominal current +-5% after ramps and dips | at most 20 us | 0.30 us | ss_hot |
| Model threshold against the transistors (own row) | -3% to 3% | -0.19% | ff_hot |
| Quiescent current, analog blocks and logic | at most 80 uA (stretch 40 uA) | 61.7 uA (37.3 uA and 24.4 uA), stretch missed | tt only |
| Sequencer bench, failed checks | 0 | 0 of 8,952 | logic, tt |
| Sequencer outputs unknown after reset | 0 | 0 | logic, tt |
| Routing, antenna and DRC violations of the sequencer's flow | 0 | 0 | flow |
| Worst slack at the slow corner, 5% derate | at least 0 ns | 0.271 ns | flow, slow |
| Worst slack at the fast corner, 5% derate | at least 0 ns | 0.115 ns | flow, fast |
| Noise, estimate from .noise, rms share of the switch drop (stretch) | at most 0.33% | not measured | see below |

The trimmed threshold is the threshold with IREF exactly at its value at trim. The threshold
follows IREF one to one (40 mA × I_ref in use / I_ref at trim), so the ±10% limit leaves IREF
8.1% low to 6.3% high against the tester's current at trim, as the datasheet's section
"Reference current" sets out.

The trip response fell from 1.27 us (ss_cold) to 1.05 us (ss_hot) now that the cut flop turns the
switch off without waiting for the synchroniser. It is set for a 200 mA step. A smaller
overcurrent is cut later: `doc/response_overdrive.rst` (`make overdrive`, outside CI) gives the
model's slowest cut over the frame at 1.2 times the threshold as 1.47 us to 1.71 us at tt and the
cold corners and 2.03 us (ss_hot) and 2.14 us (ff_hot) at the hot corners, over 2 us, and the
whole guard at 1.5 times as 1.51 us (tt) and 1.83 us (ff_hot). The asynchronous cut gains 276 ns
to 299 ns at every level and corner of the model.

The noise stretch row was not measured, because the noise bench's operating point at ss_cold
needed ngspice's transient fallback, which the bench refuses. At the other four corners the .noise
estimate gave 0.49% (ss_hot) to 0.79% (ff_hot) rms of the switch drop at 40 mA (72 uV to 116 uV
referred to the inputs), over the stretch aim of 0.33%. The estimate includes flicker noise, which
the auto-zero removes in large part, and it is more than the 1% at 3 sigma that the threshold
budget books for noise. The threshold's accuracy has no noise term yet.

The logic's 24.4 uA is the flow's power report at 1.2 V with the activity of the first frames of
ON, where the count of ON that clears the retries after 1 ms still runs. It is on the high side,
because OpenROAD counts the registers' clock-pin energy about twice. Before the retry counter the
count stopped at the start of ON and the logic's share was 15.5 uA. The stretch row is missed
either way.

The five planted faults were caught in the same run: the bias start-up slip (its feed transistor's
drain on PG) by bias_startup (40 us, never settled, at tt), the switch's main rows cut from 50 to 5
fingers in the layout script and the schematic by switch_drop (87.7 mV at ss_hot), the starved
comparator tail by comparator_delay (933 ns at ss_hot), the RAMP count before the trip by the
sequencer bench (2 failed checks of 8,952), and a retry count one short, which sends the third trip
in a row to FAULT, by the sequencer bench (68 failed checks of 8,818).

The drawn cells' own configurations ended in SIGNOFF OPEN, with zero DRC errors and an LVS match on
both cells. Their rows were met on the extracted cell, with the neighbouring bias and gate driver
from their schematics, and signoff holds them on the schematic until those cells are drawn
(the reasons stand in `signoff/pending`). The switch's planted fault (the replica's full
contacts) was caught by kelvin_error (0.140 mV at ff_cold).

| Row (own configuration) | Limit | Figure | Where |
|---|---|---|---|
| Nulling-loop phase margin of the drawn sense amplifier | at least 45 deg | 72.8 deg | ff_cold |
| Drop of the drawn switch at 20 mA, wire resistance extracted | at most 50 mV | 13.6 mV | ss_hot |
| Kelvin error at 40 mA (own row) | at most 0.1 mV | 0.0046 mV | ff_cold |

The gate driver and the bias are not drawn yet, and neither is the unbiased PMOS that is to hold
the switch's gate at VIN from the first millivolts of VIN. In the guard bench at tt of the same run
VCORE rose to 0.668 V at 0.14 us, during the bench supply's power-up, and was above 0.3 V from
0.08 us to 0.46 us, before the gate driver held the switch off.

The crossings of the specification's ranges are recorded in `doc/crossings.rst`, from a run before
the sense amplifier got its level-shift followers, and were not run again. At ss_cold_bcs the
stability bench found no amplifying point there, which is not mended. `doc/sequencer.rst`
describes the sequencer's states, zeroing frame and checks, with its figures from the same CI run.

## Using it

You need `signoff` (the project's sign-off command; only a last line of SIGNOFF PASS is signed
off), xschem, ngspice 45 with its shared library, Icarus Verilog 13, Magic, Netgen, KLayout, the
IHP SG13G2 PDK under `$PDK_ROOT`, the OpenROAD flow scripts with their OpenROAD and Yosys under
`/opt/orfs` (set `FLOW_HOME` to their `flow` folder if they are elsewhere), and Python 3. `make setup` installs the Python packages that
the scripts, the demo and the tests import (numpy, scipy, pytest, matplotlib and klayout), and
`make demo` and `make test` run it first.

Run the guard through an overcurrent trip, hold-off and restart at typical, and print what happened
(about 3 minutes):

```
make demo
```

The figure below is the plot that `make demo` draws, here drawn by the same script from the guard
bench at tt in the CI run of commit fe7ac19 (sense amplifier and switch extracted, the other blocks
from their schematics) and kept as `doc/guard_tt.png`. A 60 mA pulse trips the guard, which holds off for
10 us and restarts at a limited slew. From 46 us a persisting 60 mA overcurrent trips it again,
and the retry ends in OFF as soon as SW_FULL rises.

![Guard bench at tt](doc/guard_tt.png)

Run the tests:

```
make test
```

`make` netlists every schematic into `build/xschem/`, draws the two layouts into `build/layout/`
with the row-merged switch extraction, compiles the sequencer for d_cosim, and takes the sequencer
through the stock OpenROAD flow into `build/flow/` (about 90 s on one core). `make rules`
measures LU.a, LU.b and the wide-metal spacing rules on the layouts, `make pictures` redraws the
layout pictures in `doc/`, and `make crossings` runs each block's shortest bench once at the
crossings of the specification's ranges, outside CI. `signoff sim signoff/elmas.toml BENCH
--corner tt` runs one bench at one corner, and `signoff run signoff/NAME.toml` runs a whole
sign-off, as `.ci/run` does for each configuration. The items that are not met or not built yet
stand in `signoff/pending` with their reasons.

Trim the dies of a tester's CSV file, one die a line, with the test-floor trim tool. It prints each
die's code or every reason the die failed (a V(IREF) outside 0.2749 V to 0.3391 V, the rppd spread
at 10 uA, is one), writes both to the results file, and ends with exit status 1 if any die failed
and 2 if the file can't be used. `doc/trim.rst` gives the procedure, the file format and the error
messages.

```
python3 -m elmas.trim readings.csv --out codes.csv
```

## Datasheet

`doc/datasheet.rst` is the integrator's guide: pins, operating conditions, the electrical
characteristics over the corners (`doc/characteristics.rst`, written by `make characteristics`
from a whole sign-off run), the loop gain, the trip and restart, the response against overdrive,
the retry limit and FAULT, what the guard does without a clock, the threshold against code, the
sequencer, the trim procedure (`doc/trim.rst`) and the layout. `make plots` redraws the loop gain
plot and the retry plot from new runs at tt. Outside CI, `make records` runs the real-number model
at ten corners of slow and fast process over temperature into `doc/model_records.rst` and its two
plots, and `make overdrive` records the trip response against overdrive at the worst frame phase
into `doc/response_overdrive.rst` and its plot (about 10 minutes), from the model at five corners
and the whole guard at tt and ff_hot.

## Layout

Both drawn cells are described in `doc/layout.rst`, with their pictures and the hand estimate of
the Kelvin error. The sense amplifier measures 265.1 um by 95.9 um and the switch 91.4 um by
147 um.

![Switch layout](doc/elmas_switch_layout.png)

## Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: switch, gate driver, sense amplifier, reference, comparator, bias |
| `layout/` | Magic scripts of the drawn cells, the switch's hierarchical extraction and the picture script |
| `spice/elmas_core.spice`, `spice/elmas.spice` | Analog core, and the guard with the sequencer through d_cosim |
| `rtl/elmas_sequencer.sv` | Sequencer: zeroing frame, states, synchroniser, hold-off and retry |
| `rtl/elmas_sense_model.sv` | Real-number model of the sense path and trip |
| `flow/` | OpenROAD flow script of the sequencer, its settings, constraints, activity bench and reports |
| `benches/` | ngspice benches, command benches and post scripts; `benches/lib/` holds the bench supply, load, SCR and drivers |
| `elmas/` | Trim arithmetic, waveform and threshold measurements, row merge, Kelvin reading, rule script |
| `signoff/` | Sign-off configurations, locked limits and the pending list |
| `crossings/` | Configuration of the crossings of the specification's ranges, run by `make crossings` |
| `records/` | Configurations of the model records and of the response against overdrive, run by `make records` and `make overdrive` |
| `tests/` | Unit tests; `tests/faults/` holds the planted faults |
| `doc/` | Design review table, headroom record, layouts, sequencer flow, crossings and notes on design failures |

## Simulation cost

The last CI run, of commit ec5b262 (`.ci/run` on a clean clone, with installs, build, rules, the
three sign-offs with their planted faults and the tests), took 26 minutes on 8 cores and printed
9,983 CPU-seconds. The runs of fe7ac19 and a9155c9 before it printed 13,006 and 10,423, and all
three wrote the same figures. All three are over the limit of 9,000, which is not met on this host
and stands in `signoff/pending`. The CI run of commit 590d77d, before the retry bench, printed
5,113 CPU-seconds on another machine, and the benches that did not change since cost 1.5 to 2.7
times as much in the runs here. On this host one trim sample alone took 26.5 s to 40.0 s of CPU
within an hour. The retry bench took 739 s to 903 s of its runs, against the 700 s kept for it in
the budget. `doc/ci-time.rst` gives each bench's cost in the three runs against its budget, the
evidence about the host, and each earlier saving with the bench's CPU time and figures before and
after: one ngspice thread in every run, a looser time-step tolerance in the trim, offset and
whole-guard benches and a longer step cap where an edge does not need 10 ns, with no row, corner,
sample count or seed changed, took the CI from 14,728 CPU-seconds to 5,113 on the machine of
590d77d.
