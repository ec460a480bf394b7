CI run time
===========

CI runs ``signoff run`` whole on every configuration, with the trim and offset benches at 30
mismatch samples at each of the five corners. A CI machine may have only 2 cores within the
120-minute limit, so the whole clean-clone run must stay under 9,000 CPU-seconds, which leaves
room for a noisy machine. ``.ci/run`` prints its CPU time at the end.

Budget
------

The budget below was set from one or a few samples of each bench measured with each lever,
before the retry bench of part 5 and the two cells of part 6 exist, and it keeps room for them.
The retry bench is about 60 us of the whole guard at five corners, about 2.3 CPU-seconds a
simulated microsecond with the levers below. The clock-stop case goes at the end of a whole-guard
bench that is already back in ON, so it costs no new start-up. The last column is the CI run that
the README names.

.. list-table::
   :header-rows: 1

   * - Item
     - Part 3 CI, s
     - Budget, s
     - This part's CI, s
   * - Installs, build (netlists, layouts, extraction, sequencer, flow), rules, tests
     - about 700 with the benches below not listed
     - 500
     - CI_BUILD
   * - trim, 150 runs
     - 5,918
     - 2,400
     - CI_TRIM
   * - offset, 150 runs
     - 3,495
     - 1,500
     - CI_OFFSET
   * - guard, trip, scr, load_steps and quiescent, 26 runs
     - 3,971
     - 2,150
     - CI_WHOLE
   * - model, 5 runs
     - 500
     - 300
     - CI_MODEL
   * - stability, noise, comparator, drop, startup, sequencer, flow reports
     - in the 700 above
     - 400
     - CI_SMALL
   * - Planted faults, four
     - in the 700 above
     - 250
     - CI_FAULTS
   * - Configurations of the two drawn cells
     - in the 700 above
     - 350
     - CI_DRAWN
   * - Room: retry bench (part 5)
     -
     - 700
     -
   * - Room: clock-stop case (part 5)
     -
     - 100
     -
   * - Room: the bias and the gate driver drawn, with their configurations (part 6)
     -
     - 350
     -
   * - Total
     - 14,728
     - 9,000
     - CI_TOTAL
