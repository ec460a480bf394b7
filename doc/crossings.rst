Crossings of the specification's ranges
=======================================

The signed-off corners pair slow MOS with wcs passives and fast MOS with bcs passives. The
specification's ranges also allow the other pairings and a fast, hot die at the lowest supply.
``crossings/elmas.toml`` holds three such corners, each at the supply and temperature that is worst
for headroom or speed, and runs each block's shortest bench there once. The configuration gives
the reason for each corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Passives
   * - ff_hot_low
     - ff
     - 1.08 V
     - 125 C
     - bcs
   * - ss_cold_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
   * - ff_hot_wcs
     - ff
     - 1.32 V
     - 125 C
     - wcs

You run them with ``make crossings``, which is not part of ``make all`` or CI. It runs one
simulation at a time with ``signoff sim crossings/elmas.toml BENCH --corner CORNER``, keeps each run
in ``build/crossings/``, collects the figures and rows in ``build/crossings/summary.txt``, and
exits non-zero when a row is missed or not measured. The offset bench runs once without
mismatch there.

Results
-------

The figures below come from one run of ``make crossings`` on 2026-12-24 at commit 4adaded, with
the sense amplifier simulated on signoff's extraction of its layout (thin-oxide first stage,
0.94 pF Miller capacitor), the switch on its row-merged extraction, and the other blocks from
their schematics. It took 7.5 minutes of CPU. signoff prints these rows as "on the schematic"
because the bias, gate driver, reference and comparator have no layout.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - Switch drop at 20 mA (switch_drop, whole core)
     - at most 50 mV
     - 7.86 mV
     - 10.19 mV
     - 6.42 mV
   * - Drop of the drawn switch alone (switch_drop bench)
     - at most 50 mV
     - 7.84 mV
     - 10.15 mV
     - 6.41 mV
   * - Bias within its nominal current +-5% (bias_startup)
     - at most 20 us
     - 0.18 us
     - 0.193 us
     - 0 us
   * - Comparator delay at 10% overdrive (comparator_delay)
     - at most 300 ns
     - 156.0 ns
     - 127.9 ns
     - 178.1 ns
   * - Sense-loop phase margin at 1 mA
     - at least 45 deg
     - 93.2 deg
     - not measured
     - 93.3 deg
   * - Sense-loop phase margin at 35 mA
     - at least 45 deg
     - 86.8 deg
     - not measured
     - 87.9 deg
   * - Nulling-loop phase margin (stability bench)
     - at least 45 deg
     - 79.1 deg
     - not measured
     - 80.5 deg
   * - Nulling-loop phase margin of the drawn cell (amp_stability)
     - at least 45 deg
     - 79.1 deg
     - 75.4 deg
     - 80.5 deg
   * - Phase margin, replica saturated in RAMP
     - at least 45 deg
     - 59.3 deg
     - not measured
     - 63.2 deg
   * - First-stage gain (own row)
     - at least 60 dB
     - missed, 47.4 dB
     - not measured
     - missed, 47.9 dB
   * - Offset after auto-zero, no mismatch
     - -1 mV to 1 mV
     - -0.094 mV
     - -0.152 mV
     - -0.029 mV
   * - Residual change against 27 C and 1.2 V, no mismatch
     - -0.25 mV to 0.25 mV
     - -0.051 mV
     - -0.025 mV
     - 0.007 mV

The bias nominals were 1.09 uA to 1.10 uA at ff_hot_low, 1.14 uA to 1.16 uA at ss_cold_bcs and
0.94 uA to 0.95 uA at ff_hot_wcs, all inside the 1 uA +-30% design window. The comparator bench
also printed the delay at code 0's reference with 200 ns edges (delay_low_ref_ns): 190.3 ns,
162.1 ns and 214.2 ns.

Two results fail. The first-stage gain misses 60 dB at both fast crossings, as it does at the
signed-off corners, and stands in signoff/pending with its attempts. The stability bench found
no amplifying point at ss_cold_bcs: the 35 mA point, continued from 1 mA, stopped at its second
step (18 mA) with ngspice's transient fallback at every follower-gate guess, so its four margins
and the gain are not measured there. The nulling loop of the drawn cell, measured by its own
bench, has 75.4 deg at that crossing. This case is not mended and is listed in the README.

The gate driver's turn-off has no bench of its own in this configuration. An earlier scratch deck
of the switch, the gate driver and the bias with the bench supply (not committed, same day, on the
schematics) cut 200 mA in 26.5 ns, 26.6 ns and 34.2 ns with VIN at most 1.24% over the source.

An earlier run on the same day, on the part-1 sense amplifier schematic, is kept in the history of
this file.
