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
| TRIM[3:0] | input | Threshold code, 31.1 mA (0) to 47.8 mA (15) in steps of 1.11 mA, 40.0 mA at code 8 |
| VSENSE | output | Sense node, read once during trim |
| TRIP | output | High while the switch is held off after a trip |

## Trim

The trim forces 40 mA at 27 C and 1.2 V with code 15, reads V(VSENSE) and V(IREF) in one
amplifying phase, and computes the code from their ratio with the comparator's nominal rising trip
point removed (`elmas/trim.py`). Because V(IREF) is the ladder top, no absolute resistance enters.
The procedure fails with a message if TRIP rose, if a pin reads outside a wide window that only an
open or shorted pin would leave, or if the code falls outside 0 to 15.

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

The runs add up to about 8700 s, and the whole CI run (`.ci/run`, with installs, build, sign-off,
the planted fault and the tests) took 19 minutes on 8 cores.
