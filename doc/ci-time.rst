CI run time
===========

CI runs ``signoff run`` whole on every configuration, with the trim and offset benches at 30
mismatch samples at each of the five corners. A CI machine may have only 2 cores within the
120-minute limit, so the whole clean-clone run must stay under 9,000 CPU-seconds, which leaves
room for a noisy machine. ``.ci/run`` prints its CPU time at the end.

Budget
------

The budget below was set from one or a few samples of each bench measured with each lever,
before the retry bench existed and before the bias and the gate driver are drawn, and it keeps
room for them.
The retry bench is about 60 us of the whole guard at five corners, about 2.3 CPU-seconds a
simulated microsecond with the levers below. The clock-stop case goes at the end of a whole-guard
bench that is already back in ON, so it costs no new start-up.

The last column was measured after the savings on commit 590d77d, on this machine with nothing
else running: one ``signoff sim signoff/elmas.toml BENCH -j 8`` for each bench in turn, timed by
``/usr/bin/time`` with its children. Each call netlists and extracts the cells again, which CI
does once, so these figures are a little above what the benches cost inside CI. The build, the
planted faults, the drawn cells' configurations and the tests were not timed apart.

.. list-table::
   :header-rows: 1

   * - Item
     - CI before the savings, s
     - Budget, s
     - Measured on 590d77d, s
   * - Installs, build (netlists, layouts, extraction, sequencer, flow), rules, tests
     - about 700 with the benches below not listed
     - 500
     - not timed apart
   * - trim, 150 runs
     - 5,918
     - 2,400
     - 2,413
   * - offset, 150 runs
     - 3,495
     - 1,500
     - 932
   * - guard, trip, scr, load_steps and quiescent, 26 runs
     - 3,971
     - 2,150
     - 1,460 (485, 281, 334, 327 and 33)
   * - model, 5 runs
     - 500
     - 300
     - 229
   * - stability, noise, comparator, drop, startup, sequencer, flow reports
     - in the 700 above
     - 400
     - 248 (102, 49, 42, 22, 7, 25 and 1)
   * - Planted faults, four
     - in the 700 above
     - 250
     - not timed apart
   * - Configurations of the two drawn cells
     - in the 700 above
     - 350
     - not timed apart
   * - Room: retry bench
     -
     - 700
     -
   * - Room: clock-stop case
     -
     - 100
     -
   * - Room: the bias and the gate driver drawn, with their configurations
     -
     - 350
     -
   * - Total
     - 14,728
     - 9,000
     - 5,113 for the whole CI run

The CI run of commit 590d77d (``.ci/run`` on a clean clone, nothing else running) took 13 minutes
on 8 cores and printed 5,113 CPU-seconds, of which the trim bench's own count of its 150 runs was
2,030. A second clean-clone run, of commit b59df5e, which changes only documents and tests, took 14
minutes and printed 5,333 CPU-seconds, and wrote the same figures, byte for byte, in its table of
values. The trim bench is at its line, 13 s over it in the measurement above, and the offset and
whole-guard benches are 1,258 s under theirs together. The CI run of commit 3c36c1d, with other
simulation jobs on the machine and five trim samples run twice after a stall, printed 8,140
CPU-seconds for much the same work, and the trim bench alone took 3,189 CPU-seconds at that load
(``signoff sim``, eight jobs, beside other jobs). CPU time of the same work thus rises by up to
about half when the machine is shared, which is what the gap between 9,000 CPU-seconds and the
14,400 that a 2-core machine has in 120 minutes is for. On the run of 590d77d, the retry bench, the
clock-stop case and the two cells have 3,887 CPU-seconds before 9,000. The drawn bias and gate
driver will make every whole-guard bench slower, so their 350 s line is the tightest, and what
they need beyond it must be paid for with savings recorded here.

Retry bench, clock-stop case and the host of late December
----------------------------------------------------------

The retry bench (62 us of the whole guard up to 12.3 us into FAULT, five runs) and the clock-stop
case (the scr bench run to 61.7 us in place of 50 us) were added on commit b4fa3a7, and the
sequencer bench grew from 536 to 8,952 checks. Three clean-clone CI runs were made of them on a
host with 8 cores, with nothing of this project's running beside them. All three were green and
ended with ``signoff/elmas.toml`` in SIGNOFF PASS, and all three went over the 9,000
CPU-seconds. The third, of ec5b262, came after a change to the measurement helpers that gave the
same figures:

.. list-table::
   :header-rows: 1

   * - Item
     - Budget, s
     - Measured on 590d77d, s
     - CI run of fe7ac19, s
     - CI run of a9155c9, s
     - CI run of ec5b262, s
   * - trim, 150 runs (the bench's own count)
     - 2,400
     - 2,413
     - 5,452
     - 3,693
     - 3,976
   * - offset, 150 runs
     - 1,500
     - 932
     - 2,437
     - 1,664
     - 1,525
   * - guard, trip, scr, load_steps and quiescent, 26 runs
     - 2,150 and 100 for the clock-stop case
     - 1,460 (485, 281, 334, 327 and 33)
     - 2,687 (803, 513, 694, 628 and 49)
     - 2,601 (856, 442, 676, 575 and 52)
     - 2,362 (752, 426, 601, 537 and 46)
   * - retry, 5 runs
     - 700
     -
     - 858
     - 903
     - 739
   * - model, 5 runs
     - 300
     - 229
     - 412
     - 433
     - 343
   * - stability, noise, comparator, drop, startup, sequencer, flow reports
     - 400
     - 248
     - 402
     - 414
     - 350
   * - Whole CI run, as ``.ci/run`` printed it
     - 9,000
     - 5,113
     - 13,006 in 33 minutes
     - 10,423 in 27 minutes
     - 9,983 in 26 minutes

The two CI columns other than the trim bench's are the summed run times of each bench's runs,
from the creation of a run folder to the last write of its log. Each run is one ngspice thread or
one Python process with its own core, so its run time stands for its CPU time, a little above it.
They were not measured with ``/usr/bin/time``. Every figure of every row was the same in the three
runs, byte for byte in the sign-off's table of values.

The host is the cause of most of the rise, not the new benches. The trim bench's ff_hot samples 1
and 2 took 12.6 s and 9.9 s on the machine that set the budget, and 38.6 s and 28.4 s in the run of
fe7ac19, 25.1 s and 21.5 s in the run of a9155c9 and 26.1 s and 20.6 s in the run of ec5b262, with
the bench unchanged. Tt sample 1 of the
trim bench, run alone after the two CI runs with nothing else on the host, took 26.5 s, 40.0 s and
35.6 s of CPU in three runs within an hour, and eight copies of it at once took 27.3 s to 33.1 s
each. The guard deck at tt, run alone with ngspice, took 118 CPU-seconds. Bench by bench, the
benches that did not change cost 1.5 to 2.7 times as much in these three runs as in the CI run of
590d77d (the trim bench's own count was 2,030 s there), and on this host the cost of the same work
varies by half from one hour to the next. Measured alone at tt on this host with ``signoff sim -j
1``, netlisting and extraction included and two other simulations running, the retry bench took
151 CPU-seconds and the scr bench with the clock-stop case 137. The budget's room of 700 s for the
retry bench and 100 s for the clock-stop case was set on the machine of 590d77d. By the ratios
above the retry bench would take about 500 s there, an estimate that was not measured, against its
858 s, 903 s and 739 s here.

No saving was found that takes 1,000 s or more off this host's count without changing how a row is
measured. A profile of the guard deck at tt spent about 75% of its time in the PSP model's
evaluation, which only fewer devices or fewer time steps would shorten. So the 9,000 CPU-seconds
are not shown on this host, and the item stands in
``signoff/pending`` (``ci:cpu_seconds``). A CI run on the machine of 590d77d was not made.

Savings
-------

Every ngspice run of the project now uses one thread. ngspice evaluates the kit's compact models
in two OpenMP threads by default, and on a loaded machine the second thread costs more CPU time
than it saves wall time. The Python benches already set one thread. The decks now do too (``set
num_threads=1``).

The benches below were measured with ``signoff sim`` or with ngspice on the deck that signoff
wrote, on this machine, with the sense amplifier and the switch extracted. CPU time of one run
varies by up to a half with the load of other jobs, so before and after were run side by side, and
the whole-guard decks are also compared by their time steps, which do not depend on the load.

Trim bench. reltol of 1e-3 throughout, and a step cap of 20 ns in the trim reading, in place of
reltol of 1e-4 and 10 ns. The threshold search keeps 10 ns, because with 15 ns or 20 ns one sample
in thirty to fifty stalled there (``doc/failures/trim-step-cap-stall.rst``). The samples in the
table below ran with 20 ns throughout, and the ones with reltol of 1e-3 and 10 ns throughout give
the other end.

.. list-table::
   :header-rows: 1

   * - Samples
     - CPU s, before
     - CPU s, after
     - Trimmed threshold, mA, before and after
     - Threshold at code 8, mA, before and after
   * - ff_hot 1 and 2
     - 28.5 and 22.8
     - 12.6 and 9.9
     - 40.3670 / 40.3669, 40.2488 / 40.2473
     - 41.4978 / 41.4962, 40.2488 / 40.2473
   * - ss_hot 1 to 6
     - 204.8 in all
     - 106.3 in all
     - within 0.003 mA (39.8919 / 39.8918 to 40.2384 / 40.2412)
     - within 0.003 mA (40.9995 / 40.9999 to 41.3636 / 41.3659)

The CPU times are the bench's own print. With reltol of 1e-3 and a 10 ns cap the ff_hot samples
took 20.5 s and 16.0 s, and with caps of 50 ns and 100 ns the thresholds moved by up to 0.04 mA and
0.17 mA, so 20 ns was kept for the reading.

Offset bench. reltol of 5e-4, a 30 ns step cap with breakpoints placed just after the last PHI_AMP
rise, where ``fg_step_mv`` is read, and the second transient at 27 C and 1.2 V without a ``reset``,
which parsed the whole netlist again. With reltol of 1e-3 one run in 150 stalled at the comparator
edge during start-up (ff_cold, sample 22). Samples 1 to 3 at each corner took 438 CPU-seconds
before (15 runs) and each run now takes about a third of its time steps. All 150 runs took 1,565
CPU-seconds, 10.4 s a run, with other jobs on the machine, and 932 CPU-seconds, 6.2 s a run, with
nothing else running (budget table), against 23.3 s a run in the CI before the savings. Over samples 1 to 3
at every corner the largest change of a figure is 0.77% of its limit (residual change at ff_hot,
sample 2, 0.0237 mV before and 0.0218 mV after). The offset, the gate step and the sense kick
change by at most 0.38%, 0.65% and 0.33% of their limits. Over all 150 runs against the original
deck on the same headers, each figure stayed within 1.8% of its limit (residual change at ss_cold,
sample 14) and each row's 3-sigma figure within 1.2%. The looser tolerance reads a little towards
zero: on ss_cold sample 3 a run at reltol of 1e-5 and 5 ns gave a sense kick of 0.791 mV, the
original deck 0.787 mV and this deck 0.625 mV, 0.3% of the limit. The gate step of two samples
(ss_cold 30, tt 18) changes sign by about 1 mV, because its upward and downward excursions are
nearly equal there and the figure keeps the larger with its sign.

Whole-guard benches. One thread and reltol of 1e-3, at tt, decks as signoff wrote them:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU s and time steps, before
     - CPU s and time steps, after
     - Figures, before and after
   * - guard
     - 411, 44,541
     - 167, 24,899
     - trip delay 1.04907 / 1.0494 us, restart error 0.3383 / 0.3384%, settle margin
       7.03153 / 7.02805 us
   * - trip
     - 259, 25,180
     - 95, 13,825
     - response 1.16136 / 1.16194 us, turn-off 30.46 / 30.32 ns, VIN peak 0.961 / 1.018%,
       short trip 1.40007 / 1.4 us
   * - scr
     - 280, 28,604
     - 101, 16,894
     - core error 0.3373 / 0.3373%, latched margin 408.3 / 409.9%
   * - quiescent
     - 123, 16,406
     - 43, 7,383
     - analog 37.3361 / 37.3384 uA

One thread alone took the guard bench from 411 s to 304 s in the same 44,541 steps, and the
quiescent bench from 123 s to 83 s. A step cap of 50 ns or 100 ns in place of 20 ns saved only 4%
of the guard's steps, so the cap stayed. The quiescent bench needs ``xtrtol=3`` with the looser
tolerance, as the others have (``doc/failures/quiescent-reltol-stall.rst``). All five whole-guard
benches at the five corners with ``signoff sim``, five jobs at a time, then met every row and took
745 (guard), 489 (trip), 538 (scr), 602 (load_steps, ten runs) CPU-seconds with other jobs on the
machine, and 485, 281, 334 and 327 with nothing else running (budget table).

The model bench runs the trim bench for its transistor threshold and gained from it: 54
CPU-seconds at tt with ``signoff sim``, and ``model.error_pct`` of -0.042%.

Changes that were not kept
--------------------------

A trim bench that continues at tt from the trim reading into the threshold search would save
only the 6 us before the coarse ramp at one corner of five. A step cap of 50 ns in the trim bench
moved a threshold by 0.04 mA. KLU was not tried again, because it saved only 3% to 11% at reltol
of 1e-4.

If you change a bench's tolerance or step cap, run all of its samples at every corner before CI,
because each stall above showed up in only one run in 30 to 150.
