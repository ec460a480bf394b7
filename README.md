# ELMAS latch-up guard

ELMAS guards the supply of a 1.2 V core domain in IHP SG13G2 against latch-up. A wide PMOS switch
feeds the core supply VCORE from VIN. A replica finger of the same switch carries one thousandth
of the core current, because an auto-zeroed sense amplifier forces the replica drain to the switch
drain. The replica current flows in an rppd sense resistor, and a comparator with hysteresis
compares that voltage with the bench reference current in a matched, trimmed rppd ladder. When the
core current passes 40 mA, the sequencer cuts the switch for 10 us so that a latched parasitic SCR
in the core releases, then turns the switch on again at a limited slew.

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
     VCORE    VREP    │
       │       │   elmas_sense_amp   folded-cascode OTA, nulling pair on C_az,
       │       └──►  IN−             held second stage and follower gate
       └──────────►  IN+             ◄── PHI_AZ, PHI_AMP
                       │
                     SENSE ─────────────── VSENSE (trim pin)
                       │
                 elmas_reference     R_sense, ladder and 16-way tap mux
                       │             ◄── CODE[3:0], RAMP_HI, IREF
                 elmas_comparator    with hysteresis ── TRIP_RAW
                       │
                 elmas_sequencer     (SystemVerilog) ◄── CLK, RST_N, TRIM[3:0] ── TRIP
```

## Results

Every figure below is from the schematic (no layout is drawn yet), from one run of `.ci/run` on
a clean clone (2026-12-23), in which `signoff run signoff/elmas.toml` judged the rows at the five
corners tt, ss_cold (ss, 1.08 V, -40 C), ss_hot (ss, 1.08 V, 125 C), ff_cold (ff, 1.32 V, -40 C)
and ff_hot (ff, 1.32 V, 125 C). The worst value over the corners is given. Sampled rows use 30
fixed-seed mismatch samples at every corner and give the 3-sigma bound.

| Row | Limit | Worst over corners | Where |
|---|---|---|---|
| Trip threshold after trim, 3 sigma (threshold_trimmed) | 36 to 44 mA | 38.76 to 41.10 mA | ff_cold |
| Untrimmed threshold error, 3 sigma (stretch) | -15% to 15% | -6.0% to 7.8% | ff_hot |
| Sense-amplifier offset after auto-zero, 3 sigma | -1 to 1 mV | -0.29 mV | ff_hot |
| Residual offset change against 27 C and 1.2 V, 3 sigma (own row) | -0.25 to 0.25 mV | -0.249 mV | ff_hot |
| Sense-loop phase margin at 1 mA | at least 45 deg | 88.5 deg | ss_cold |
| Sense-loop phase margin at 35 mA | at least 45 deg | 76.0 deg | ss_cold |
| Nulling-loop phase margin | at least 45 deg | 87.5 deg | ff_cold |
| Phase margin, replica saturated in RAMP (own row) | at least 45 deg | 47.9 deg | ff_hot |
| Trip response, 10 to 200 mA step in a hold window | at most 2 us | 1.20 us | ss_hot |
| Comparator delay at 10% overdrive (own row) | at most 300 ns | 189 ns | ss_hot |
| False trips, 0 to 20 mA steps and restart, at 1.08 V and 1.32 V | 0 | 0 | every corner |
| Core error 20 us after retry from a latched SCR | at most 2% | 0.54% | ss_hot |
| Latched SCR current over 48 mA (own row) | at least 0% | 94% | ss_hot |
| Switch drop at 20 mA | at most 50 mV | 11.8 mV | ss_hot |
| Quiescent current, analog blocks | at most 80 uA (stretch 40 uA) | 31.7 uA | tt only |
| Function: trip, 10 us hold-off, retry and restart | met | met | every corner |
| Retry into a persisting overcurrent or a dead short ends in OFF (own rows) | met | met | every corner |
| VCORE within 2% of VIN before SW_FULL at the retry (own row) | at least 0 us | 6.4 us | ss_cold |
| Bias within 5% after a fast or slow supply ramp | at most 20 us | 0.25 us | ss_hot |

### Figures since that run

The rows below changed after that CI run, with the current-limited pull-up in the gate driver,
the bench supply with 1 nH and 0.1 ohm of package in every whole-guard deck, the meter loading and
current correction in the trim bench, and the startup bench's absolute window. Each figure comes
from one run of `signoff sim signoff/elmas.toml BENCH --corner CORNER` on the schematic
(2026-12-24). The whole sign-off has not been run again.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Trip response, 10 to 200 mA step in a hold window | at most 2 us | 1.06 us to 1.26 us | five corners, worst ss_hot |
| Turn-off of 200 mA, 90% to 10% of the supply current (own row) | 20 ns to 40 ns | 26.9 ns to 33.7 ns | five corners, longest ss_cold |
| VIN peak at the trip, over the source (own row) | at most 10% | 0.75% to 1.09% | five corners, highest ff_cold |
| False trips, 0 to 20 mA steps and restart | 0 | 0 | tt, 1.08 V and 1.32 V |
| Core error 20 us after retry from a latched SCR | at most 2% | 0.34% | tt |
| Latched SCR current over 48 mA (own row) | at least 0% | 414% | tt |
| Quiescent current, analog blocks | at most 80 uA | 31.7 uA | tt |
| Function: trip, 10 us hold-off, retry and restart | met | met | tt |
| Switch drop at 20 mA | at most 50 mV | 5.41 mV to 11.84 mV | five corners, worst ss_hot |
| Trip threshold after trim, 2 samples | 36 to 44 mA | 40.53 to 40.55 mA, 40.35 to 40.40 mA | tt, ff_cold |
| Threshold trimmed with 3 mA of background core current, 2 samples | printed | 40.55 mA (code 8), 39.38 mA (code 7) | tt |
| Comparator delay at 10% overdrive (own row) | at most 300 ns | 148.1 ns | ss_cold |
| Bias within 1 uA +-5% after ramps and dips | at most 20 us | 0 us to 0.16 us; not met at ss_cold (0.941 uA) and ff_hot (1.147 uA) | every corner |

The bias row now judges every branch against 1 uA +-5% instead of its own end value, and the bias
misses that window at ss_cold and ff_hot by its temperature and process drift, so the row stands
in `signoff/pending`. The crossings of the specification's ranges (fast MOS at 125 C and 1.08 V,
and each process with the other passives) are recorded in `doc/crossings.rst`.

The threshold is judged on the schematic here, while the specification holds it on the extracted
core, so this row is signed off only once the layouts are drawn and extracted. The model,
sequencer and flow rows have no bench yet and stand in `signoff/pending`.

The quiescent current holds the analog blocks only. The sequencer's share comes from the
OpenROAD flow's power report, which is not built yet.

## Using it

You need `signoff` (the project's sign-off command; only a last line of SIGNOFF PASS is signed
off), xschem, ngspice 45 with its shared library, Icarus Verilog 13, the IHP SG13G2 PDK under
`$PDK_ROOT`, and Python 3 with numpy, scipy and pytest (matplotlib only for the demo's plot).

Run the guard through an overcurrent trip, hold-off and restart at typical, and print what happened:

```
make demo
```

The figure below is the plot that `make demo` writes, copied to `doc/guard_tt.png` (guard bench,
tt, schematic). A 60 mA pulse trips the guard, which holds off for 10 us and restarts at a limited
slew. From 46 us a persisting 60 mA overcurrent trips it again, and the retry ends in OFF as soon as
SW_FULL rises.

![Guard bench at tt](doc/guard_tt.png)

Run each block's shortest bench once at the crossings of the specification's ranges, outside CI,
and read the summary in `build/crossings/summary.txt`:

```
make crossings
```

Run the tests:

```
make test
```

`make` netlists every schematic into `build/xschem/` and compiles the sequencer for d_cosim.
`signoff sim signoff/elmas.toml BENCH --corner tt` runs one bench at one corner, and
`signoff run signoff/elmas.toml` runs the whole sign-off, as `.ci/run` does. The items that are
not met or not built yet stand in `signoff/pending` with their reasons.

## Ports

| Port | Direction | Description |
|---|---|---|
| VIN | supply | Input supply, 1.08 V to 1.32 V |
| VSS | ground | Ground |
| VCORE | output | Switched core supply |
| IREF | input | Reference current, 10 uA into the pin; its voltage is the ladder top |
| CLK | input | 10 MHz clock |
| RST_N | input | Active-low reset |
| TRIM[3:0] | input | Threshold code. The nominal rising trip point runs from 31.6 mA (0) to 48.5 mA (15) in steps of 1.13 mA, 40.6 mA at code 8 |
| VSENSE | output | Sense node, read once during trim |
| TRIP | output | High while the switch is held off after a trip |

## Trim

Each die is trimmed once on the tester, at 27 C and 1.2 V. The reading is a ratio of two pin
voltages, so the rppd sheet resistance cancels, and the switch current is measured so that the
core's own current does not move the code.

1. Power the die at 1.2 V with the 10 MHz clock and 10 uA into IREF, and set TRIM to 15.
2. Release RST_N and wait at least 140 clocks (14 us), so that the guard has passed ZERO and
   RAMP and is in ON. The guard needs 135 clocks to reach ON.
3. Force the load so that the switch carries 40 mA in all, the core's own current included. Take
   the switch current I_sw as the VIN current less the guard's quiescent current.
4. Average V(VSENSE) and V(IREF) over one 64-clock frame (6.4 us) with a meter of at least
   10 Mohm, and note whether TRIP rose.
5. Compute the code as round(43 × V(VSENSE) × (40 mA / I_sw) / (1.016 × V(IREF)) − 28) and write
   it to TRIM.

The factor 1.016 removes the comparator's nominal rising hysteresis. The die fails the trim if
TRIP rose during the reading (its untrimmed threshold is more than 16% low), if a pin reads as open
or shorted, or if the code falls outside 0 to 15. `elmas/trim.py` holds the arithmetic and these
checks. The table gives each code's tap value, 10 mA × (28 + code) / 9, and its nominal rising
trip point, 1.6% above it.

| Code | Tap value (mA) | Nominal rising trip point (mA) |
|---|---|---|
| 0 | 31.11 | 31.61 |
| 1 | 32.22 | 32.74 |
| 2 | 33.33 | 33.87 |
| 3 | 34.44 | 35.00 |
| 4 | 35.56 | 36.12 |
| 5 | 36.67 | 37.25 |
| 6 | 37.78 | 38.38 |
| 7 | 38.89 | 39.51 |
| 8 | 40.00 | 40.64 |
| 9 | 41.11 | 41.77 |
| 10 | 42.22 | 42.90 |
| 11 | 43.33 | 44.03 |
| 12 | 44.44 | 45.16 |
| 13 | 45.56 | 46.28 |
| 14 | 46.67 | 47.41 |
| 15 | 47.78 | 48.54 |

## Files

| Path | Contents |
|---|---|
| `xschem/` | Leaf cells: switch, gate driver, sense amplifier, reference, comparator, bias |
| `layout/` | Magic scripts of the drawn cells, and the switch's hierarchical extraction |
| `spice/elmas_core.spice`, `spice/elmas.spice` | Analog core, and the guard with the sequencer through d_cosim |
| `rtl/elmas_sequencer.sv` | Sequencer: zeroing frame, states, synchroniser, hold-off and retry |
| `benches/` | ngspice benches; `benches/lib/` holds the bench load, SCR and drivers |
| `elmas/` | Trim procedure, waveform figures, stability and trim command benches |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `crossings/` | Configuration of the crossings of the specification's ranges, run by `make crossings` |
| `tests/` | Unit tests; `tests/faults/` holds the planted faults |
| `doc/` | Design review table and notes on design failures |
| `doc/layout.rst` | Switch layout, its Kelvin taps and the hand estimate of the Kelvin error |

## Simulation cost

One simulated microsecond of the whole guard, with the sequencer in Icarus, costs 1.9 s of CPU
at tt (the guard bench, 80 us in 153 s, run alone with `signoff sim` on the schematic). The table
gives the mean time of one run of each bench at each corner in seconds, taken from the file times
of the run folders of one whole CI run on 8 cores (schematic). Offset and trim run 30 mismatch
samples at each corner, and load_steps runs two supplies.

| Bench | Runs | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| drop | 5 | 1 | 2 | 7 | 2 | 2 |
| startup | 5 | 1 | 1 | 1 | 1 | 1 |
| comparator | 5 | 8 | 12 | 8 | 6 | 8 |
| stability | 5 | 15 | 19 | 13 | 23 | 12 |
| offset | 150 | 11 | 10 | 10 | 11 | 10 |
| trim | 150 | 38 | 31 | 28 | 30 | 29 |
| quiescent | 1 | 53 | | | | |
| load_steps | 10 | 42 | 47 | 48 | 46 | 44 |
| trip | 5 | 70 | 71 | 70 | 79 | 71 |
| scr | 5 | 114 | 122 | 116 | 120 | 120 |
| guard | 5 | 184 | 190 | 160 | 165 | 153 |

The trim bench now costs 28 s to 31 s of CPU a sample at ff_cold and 30 s to 39 s at tt, where it
reads a second frame with background current and, on one sample of two, searched a second code
(one sample each in `signoff sim`, 2026-12-24). The whole-guard benches were not timed again.

The runs add up to about 8700 s, and the whole CI run (`.ci/run`, with installs, build, sign-off,
the planted fault and the tests) took 19 minutes on 8 cores.
