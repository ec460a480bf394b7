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

The figures below come from one run of ``make crossings`` on 2026-12-24 on the schematics
(no layout is drawn), with the sense amplifier as committed in 2a2174f and the gate driver with the
current-limited pull-up of 43d3147. The sense amplifier is being rebiased on another branch, so
its figures stand for that schematic only.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ff_hot_low
     - ss_cold_bcs
     - ff_hot_wcs
   * - Switch drop at 20 mA (switch_drop)
     - at most 50 mV
     - 7.86 mV
     - 10.19 mV
     - 6.42 mV
   * - Bias settled within 1 uA +-5% (bias_startup)
     - at most 20 us
     - not met, 1.093 uA to 1.100 uA
     - not met, 1.142 uA to 1.162 uA
     - not met, 0.939 uA to 0.948 uA
   * - Comparator delay at 10% overdrive (comparator_delay)
     - at most 300 ns
     - 156.0 ns
     - 127.9 ns
     - 178.1 ns
   * - Sense-loop phase margin at 1 mA
     - at least 45 deg
     - 94.0 deg
     - 88.3 deg
     - 93.1 deg
   * - Sense-loop phase margin at 35 mA
     - at least 45 deg
     - 83.5 deg
     - 73.2 deg
     - 85.8 deg
   * - Nulling-loop phase margin
     - at least 45 deg
     - 88.5 deg
     - 88.5 deg
     - 88.5 deg
   * - Phase margin, replica saturated in RAMP
     - at least 45 deg
     - 48.1 deg
     - 52.4 deg
     - 53.1 deg
   * - Offset after auto-zero, no mismatch
     - -1 mV to 1 mV
     - -0.169 mV
     - -0.005 mV
     - -0.109 mV
   * - Residual change against 27 C and 1.2 V, no mismatch
     - -0.25 mV to 0.25 mV
     - -0.146 mV
     - 0.006 mV
     - -0.083 mV

The comparator bench also printed the delay at code 0's reference with 200 ns edges
(delay_low_ref_ns): 190.3 ns, 162.1 ns and 214.2 ns.

The gate driver's turn-off has no bench of its own in this configuration. A short scratch deck of
the switch, the gate driver and the bias with the bench supply (not committed, same day) cut
200 mA in 26.5 ns, 26.6 ns and 34.2 ns with VIN at most 1.24% over the source, inside the
20 ns to 40 ns of the trip bench's row.

Every block works at the three crossings. The one row missed is bias_startup, at all three. The
bias starts after both ramps and both dips, but its branches settle outside 1 uA +-5%, and further
out than at the signed-off corners, because its current is a threshold step over an rppd resistor:
slow MOS raise the step while bcs rppd lowers the resistor, so ss_cold_bcs sits 16% high, and fast
MOS with wcs rppd sit 6% low. The same row misses at ss_cold and ff_hot of the signed-off corners,
and it stands in signoff/pending until the bias holds that window. The two lowest phase margins
stay with the saturated replica, as at the signed-off corners (47.9 deg at ff_hot).
