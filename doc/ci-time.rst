CI run time
===========

CI runs ``signoff run signoff/elmas.toml`` whole, every bench at the five corners, and the trim
and offset benches with 30 mismatch samples at each corner. A CI machine may have only 2 cores
within the 120-minute limit, so the whole run must stay under about 12,000 CPU-seconds. The last
whole CI run used about 13,000 CPU-seconds. The changes below take CPU time out of the existing
benches without moving a figure by more than a small part of its margin.

Changes
-------

The whole-guard benches (guard, trip, scr, load_steps) carry the sequencer through XSPICE
bridges, and ngspice then cuts the time-step tolerance ``trtol`` from 7 to 1 for the whole
circuit. Each of these decks sets ``xtrtol=3``, which takes about a quarter fewer time steps.
The guard bench also stops at 70 us instead of 80 us. Its last event, the trip after the retry
into the persisting overcurrent, comes at 61.1 us (ss corners) to 67.9 us (ff_hot).

The trim bench starts its coarse ramp after 6 us instead of 12 us. The coarse crossing only
places the fine ramps, and those still begin after the second zeroing. Each fine ramp now waits
1 us for the comparator to release and 1 us to settle (1.5 us and 2 us before). The ramps of the
estimated codes start 0.85 mA below the estimate instead of 1 mA. Over 76 estimates of the last
CI run, the estimate lay at most 0.11 mA above the crossing, so the ramp still starts more than
one frame's rise (0.64 mA) below it.

At tt the corner is the trim condition (27 C and 1.2 V), so the offset bench does not run its
second transient there and takes the trim-condition residual from the first one. The residual
change is then exactly zero at tt, where its row is not judged.

Results
-------

Every figure was measured with ``signoff sim`` on the extracted sense amplifier and switch, the
other blocks from their schematics. The CPU time of one run on this machine varies by up to a
quarter with the load of other jobs, so the trim and offset benches were run before and after
side by side. The whole-guard benches are also compared by their number of time steps, which
does not depend on the load. A CPU time from ``signoff sim`` includes about 8 s of its own
set-up for each call. The CI saving is the share of CPU time saved, applied to the bench's time
in the last CI run (trim 150 runs, offset 30 runs at tt, load_steps 10 runs, the others 5).

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU s, before
     - CPU s, after
     - Runs and corners
     - CI saving, s
   * - trim
     - 34.8 a sample
     - 29.3 a sample
     - ff_hot, samples 1 to 5, the bench's own CPU print
     - 790
   * - offset
     - 59.8 for three samples
     - 31.8 for three samples
     - tt, samples 1 to 3
     - 280
   * - trip
     - 171
     - 121
     - tt
     - 270
   * - guard
     - 268
     - 176
     - tt
     - 570
   * - load_steps
     - 93 (CI run)
     - 55 to 68
     - every corner at 1.08 V and 1.32 V, 22% fewer time steps
     - 210
   * - scr
     - 158 (CI run)
     - 110 to 145
     - every corner, 22% fewer time steps
     - 180

The changes save about 2,300 CPU-seconds of the last CI run.

The figures below give the worst over the corners. Before is the last CI run, after is
``signoff sim`` at every corner (trim with 30 samples at each corner).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Before
     - After
   * - Trip threshold after trim, 3 sigma
     - 36 mA to 44 mA
     - 39.20 mA (ss_cold) to 41.42 mA (ff_hot)
     - 39.20 mA (ss_cold) to 41.48 mA (ff_hot)
   * - Untrimmed threshold error, 3 sigma
     - -15% to 15%
     - -5.32% to 9.27% (ff_hot)
     - -5.37% to 9.31% (ff_hot)
   * - Offset figures, tt samples 1 to 3, ss_hot nominal and samples 1 and 2
     -
     -
     - identical, residual change at tt exactly 0
   * - Trip response (trip)
     - at most 2 us
     - 1.2617 us
     - 1.2615 us
   * - Turn-off (trip)
     - 20 ns to 40 ns
     - 26.98 ns to 33.77 ns
     - 26.96 ns to 33.68 ns
   * - VIN peak (trip)
     - at most 10%
     - 1.089%
     - 1.094%
   * - Trip delay (guard)
     - at most 2 us
     - 1.5495 us
     - 1.5496 us
   * - Restart error (guard)
     - at most 2%
     - 0.5470%
     - 0.5470%
   * - Settle margin at the retry (guard)
     - at least 0 us
     - 6.409 us
     - 6.413 us
   * - Core error 20 us after the retry (scr)
     - at most 2%
     - 0.5453%
     - 0.5453%
   * - Latched SCR margin (scr)
     - at least 0%
     - 72.15%
     - 72.15%
   * - Full error at SW_FULL (load_steps)
     - none
     - 1.0993%
     - 1.0993%
   * - False trips (load_steps)
     - 0
     - 0
     - 0

Every one of the 150 trim samples finished. The trim threshold of a single sample moves by up to
0.14 mA. In the sample that moved most (ff_hot, sample 9), the first fine ramp now tripped in its
first frame and the second ramp read the crossing. The mean over the 30 samples of a corner
moved by -0.007 mA to 0.020 mA. Fine ramps that had to start again fell from 17 to 13.

If you change a whole-guard bench, run it once at every corner before CI, because a time step
stall with ``xtrtol`` above 1 showed up at one corner only.

Changes that were not kept
--------------------------

``xtrtol=7``, the ngspice default, stalled the guard bench at ss_cold at 29.24 us, just after the
first hold-off, with "Timestep too small". ``xtrtol=3`` ran every whole-guard run of CI.

An offset bench with its first amplifying phase shortened from 5.8 us to 2.6 us saved 12% of
its CPU time, but the follower gate had not settled before the second zeroing, and the gate step
at tt rose from 0.62 mV to 1.40 mV.

A 20 ns time step in the offset bench took a third fewer steps but no less CPU time (tt and
ss_hot, nominal).
