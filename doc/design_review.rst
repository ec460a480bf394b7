Design review
=============

The plan was reviewed before design work by reading and hand calculation, and each finding below was
then fixed in the plan. A second reading of the plan against the specification added R9 and R10.
The last column names the bench, figure or test that now shows the fix, as it stands in this
build. Bench figures are judged by ``signoff run signoff/elmas.toml`` at the five corners.
R30 to R40 come from a review of the landed guard and R41 to R46 from the review of the plan's
fourth revision. Where the fix is not built yet, the last column says what it waits for.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Zeroing the whole OTA parked its output away from the held follower gate, so every
       reconnection stepped the follower by up to 0.25 V at ff_hot and made false trips.
     - Blocks no_false_trip
     - Only the first stage is zeroed, through the nulling pair. The second-stage input and the
       follower gate are held, and the nulling reference is a dummy of the second-stage input.
     - The offset bench prints ``fg_step_mv`` and ``sense_kick_mv`` at PHI_AMP rise.
       ``load_steps.trips`` at every corner and at 1.08 V and 1.32 V.
   * - R2
     - A trip that was already high when RAMP or ON began was never acted on, so a retry into
       a short stayed on.
     - Blocks function
     - The trip is level-sensitive in RAMP and ON and has priority over the clock count.
     - ``guard.retry_overcurrent_ok`` (retry into a persisting 60 mA overcurrent) and
       ``trip.retry_short_ok`` (retry into a 50 mohm short), own rows at every corner.
       ``sequencer.failures`` (row sequencer_bench at tt) runs the retry into a persisting
       overcurrent and into a short, a trip in the last RAMP clock and a missing IREF against
       the sense model, and the planted fault ``ramp_count_before_trip`` must fail it.
   * - R3
     - The soft start needed 14 us to 22 us at ss_cold, longer than RAMP, so SW_FULL slewed the
       rest of the core at 200 mA and tripped at every retry.
     - Blocks no_false_trip, scr_recovery, function
     - Nominal slew of 0.5 V/us, so the slowest corner finishes well inside the 10 us of RAMP.
     - ``guard.settle_margin_us`` (SW_FULL time less the time VCORE comes within 2% of VIN),
       own row, at least 0 at every corner. ``load_steps`` restarts with 20 mA at 1.08 V.
   * - R4
     - With VCORE below the OTA's range, the saturated replica reads up to 1.7 times high during
       RAMP, and the loop gain rises.
     - Degrades margin
     - RAMP_HI shorts one half of R_sense during RAMP, doubling the threshold.
     - ``load_steps`` restart with 20 mA of load. ``stability.pm_sat_deg``, own row.
   * - R5
     - A code computed from V(VSENSE) and the nominal reference current needed R_sense in ohms,
       and picked code 11 at the high rppd corner. A trip during the reading clamped to code 0.
     - Blocks threshold_trimmed
     - The code comes from the ratio V(VSENSE) / V(IREF), with the nominal rising hysteresis
       removed, and the procedure fails on a trip, a garbled reading or a code outside 0 to 15.
     - ``tests/test_trim.py`` (known answers, both rppd extremes, garbled and missing readings).
       The trim bench at every corner with 30 samples.
   * - R6
     - The threshold budget left out the rising hysteresis, the residual offset's change over
       corners and the trim step's 3-sigma share.
     - Blocks threshold_trimmed at ff_cold
     - The budget books these terms, the ladder puts 40 mA on code 8, and the sense amplifier
       targets a residual change of at most 0.25 mV.
     - ``offset.residual_change_mv`` against 27 C and 1.2 V, own row. The trim bench.
   * - R7
     - A latched SCR modelled as 1.0 V plus a resistance never releases without load, a hard
       load cut-off chatters against switch leakage, and the latched current falls near the
       highest threshold at ss_hot and 1.08 V.
     - Blocks scr_recovery, convergence hazard
     - The bench SCR releases below 1.0 V, the SCR bench carries a 10 mA background load, the
       load sink falls off as tanh(V / 0.1 V), and VIN has 20 mohm of source impedance.
     - ``scr.core_error_pct`` at every corner, and ``scr.latched_margin_pct`` (latched current
       over the highest code's rising trip point, 48.5 mA), own row.
   * - R8
     - The CI time of the sampled rows was estimated at a best case.
     - Risks the CI time limit
     - The trim bench drives the phases from the bench and searches with a coarse and a fine
       ramp. Faults aim at rows without samples.
     - The README records the cost of one simulated microsecond, each bench's time and the whole
       CI time.
   * - R9
     - The trimmed-threshold row passes on schematics, though the specification holds it on the
       extracted core. A clock phase coupled into one C_az half in layout could move the
       threshold by the whole 10% while the schematic row still passes.
     - Blocks threshold_trimmed sign-off
     - Each drawn cell has a configuration of kind analog with DRC, LVS and extraction, and
       signoff/elmas.toml gives both cells their layout, so every bench, the trim bench
       included, simulates them extracted.
     - ``threshold_trimmed`` in ``signoff run signoff/elmas.toml``, with the sense amplifier on
       signoff's extraction and the switch on its row-merged extraction.
   * - R10
     - An absolute window of 0.2 V to 0.3 V on V(VSENSE) rejects good chips, because V(VSENSE)
       follows the absolute rppd value. A chip with rppd 10% high and a replica reading 12% high
       reads 0.308 V yet needs only code 12.
     - Rejects good chips
     - The procedure checks the ratio V(VSENSE) / V(IREF) against the range of codes 0 to 15, and
       keeps only wide absolute windows that catch an open or shorted pin.
     - ``test_high_rppd_and_high_replica_still_trims`` in ``tests/test_trim.py``.

Review of the transistor-level build
------------------------------------

A second review read the part-1 build's netlists, benches and waveforms, and a review of the
third revision of the plan (layout, model, logic, test-floor trim and CI time) read it with the
kit's extraction and DRC files. The rows below answer their findings that concern this build.
Figures are from single-bench runs of ``signoff sim`` unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The OTA's first stage left saturation at both supply extremes, and the nulling reference
       sat 32 mV from the second stage's input, so the residual-change row read -0.249 mV.
     - Erodes residual_change
     - Thin-oxide MOS only: NMOS source followers that shift the pair's gates down, a
       moderate-inversion pair, a mirror that is a diode at its own drain, low-voltage cascode
       references for the folding and output cascodes, and a nulling dummy whose sink drain
       sits on VREF. The first stage keeps at least 32 mV (M7A, ff_hot) against the 50 mV aim,
       and the gain meets 60 dB (61.4 dB at ff_hot on the extracted cell). See the failure note
       on the thin-oxide gain.
     - ``python3 -m benches.headroom`` (recorded in ``doc/headroom.rst``), and
       ``stability.gain1_db``, own row first_stage_gain, at least 60 dB at every corner.
   * - R12
     - The 40 um pull-up cut 200 mA in 1.73 ns on the trip bench at tt, and with 1 nH and
       0.1 ohm of package VIN rose 10.1% over the source (17.1% at ff_cold in a short deck of
       the switch and driver alone).
     - Overstress of every block on VIN
     - The pull-up is a 1.25 mA current source, mirrored from the driver's bias while it is on,
       with a weak keeper for start-up. Every whole-guard deck, the drop bench and the trim bench
       take VIN from one bench supply with 20 mohm, 1 nH and 0.1 ohm of package and 100 pF at the
       pin.
     - ``trip.vin_peak_pct`` (at most 10%) and ``trip.turnoff_ns`` (20 ns to 40 ns), own rows.
       26.9 ns to 33.7 ns and 0.75% to 1.09% over the five corners, with trip_response at
       1.06 us to 1.26 us.
   * - R13
     - The startup bench judged each branch against its own end value, printed every branch
       under one name and ran no dip.
     - A check that cannot fail
     - Every branch, the core's two included, is judged against its nominal current +-5% after a
       fast and a slow ramp and after dips to 0.6 V and 0.4 V, and is printed under its own name.
       The nominal comes from a DC operating point at full supply that the transient never sees,
       and must itself lie within 1 uA +-30%. A run that never enters the window prints no
       settling time, so the row fails.
     - ``startup.settle_us``, at most 0.196 us (ss_cold). A scratch copy with R1 made 1000 times
       longer, a bias of nanoamps, printed no settling time and the row was reported as not
       measured. A scratch copy with the start-up device MP7 removed still started on leakage
       as VIN passes 0.4 V to 0.6 V, in 1.06 us at tt and 14.1 us at ss_cold, and passed.
   * - R14
     - The follower-gate step and the sense kick at PHI_AMP rise were printed and judged nowhere,
       and no_false_trip runs without mismatch.
     - Blocks no_false_trip under mismatch, unseen
     - Own sampled rows hold both against the comparator's margin at the highest normal load.
       At 20 mA the sense node sits 100 mV under the lowest trimmed trip level (36 mA), half of
       which is given to the kick, and the follower's gain of at most 6.25 from gate to sense
       node turns that into 8 mV at the gate.
     - ``offset.sense_kick_mv`` (within 50 mV) and ``offset.fg_step_mv`` (within 8 mV), own rows
       reconnection_kick_sense and reconnection_kick_gate, 3 sigma of 30 samples at every corner.
   * - R15
     - Magic extracts one device per finger, so the extracted switch has over 1000 devices and
       the guard's benches run 6.8 times slower.
     - Risks the CI time limit
     - ``make layout`` extracts the switch cell by cell and ``elmas.merge`` merges each row's
       fingers into one device of 50 fingers, keeping the replica, the dummies and the wiring
       capacitance. It is the switch's ``extracted`` netlist in ``signoff/elmas.toml``.
     - ``tests/test_merge.py`` (known answer, rows kept apart, garbled and missing inputs).
       signoff's pex check holds the netlist against the schematic and Magic's capacitance.
   * - R16
     - The noise of the sense amplifier was booked nowhere in the threshold budget.
     - A threshold term nobody books
     - A .noise bench of the amplifying phase, integrated from 1 Hz to 3 MHz.
     - ``noise.input_uv_rms`` and ``noise.threshold_share_pct`` (estimate from .noise), stretch
       row noise_share.
   * - R17
     - A 1 Mohm meter on V(IREF) and V(VSENSE) trims one code high.
     - Trims one code high
     - The trim bench loads both pins with 10 Mohm while it reads them.
     - The trim bench at every corner. The reading inside RAMP and the one-frame average are not
       changed.
   * - R18
     - Three fine attempts after the coarse ramp of code 15 end past the 250 us of the run.
     - A threshold never found, or a wrong one
     - The bench sizes the run from its longest search (408.7 us, and 557.8 us with the
       background code at tt), fails before simulating where that exceeds 600 us, and checks
       each ramp against the run's end before it starts.
     - ``test_search_length_counts_every_ramp``, ``test_search_that_cannot_fit_fails_before_running``
       and ``test_ramp_past_the_run_end_fails`` in ``tests/test_benches_trim.py``.
   * - R19
     - The sense taps were not Kelvin connections: the OTA's inverting input shared its node with
       the follower's source, and no check saw the metal.
     - Blocks threshold_trimmed by 1% to 2.4%
     - elmas_sense_amp has a VREP_SENSE port for the OTA input apart from VREP, and elmas_switch
       a VCORE_SENSE port on an idle strip beside the replica. VREP is taken at the replica drain,
       and the buses feed VIN and VCORE from opposite ends in steps sized to their current. The
       replica's strips have half the contacts, because they carry half a main strip's current.
     - ``kelvin_error`` in ``signoff/elmas_switch.toml`` (switch extracted with wire resistance,
       ff_cold), and the planted fault ``replica_full_contacts``. ``doc/layout.rst`` gives the
       hand estimate.
   * - R20
     - The test-floor trim counts the core's own current, about +2.5% of threshold per mA.
     - Good dies fail
     - The code is scaled by 40 mA over the switch current, which is the VIN current less the
       guard's quiescent current and the replica's share. At tt the trim bench also trims with
       3 mA of background current one frame later.
     - ``trim.background_shift_pct`` (-0.14% and -0.11% on two samples at tt) and
       ``trim.threshold_background_ma``. Tests at 0 mA and 3 mA, an uncorrected reading, an
       inverted ratio and a current off by a factor of 2 in ``tests/test_trim.py``.
   * - R21
     - A reset test that keeps every input unknown reads CODE as four unknown outputs on a
       correct sequencer, and two clocks after the release the state has not yet left RESET.
     - A check that cannot pass
     - The reset test drives TRIM and TRIP_RAW from the release and samples the outputs at both
       edges of every clock until the state has passed ZERO into RAMP, at least 40 clocks.
     - ``sequencer.unknown_outputs`` (row sequencer_reset at tt), 0. ``tests/test_benches_sequencer.py``
       counts one unknown output on a copy whose TRIP flop has no reset.
   * - R22
     - One device merged from 1000 fingers gets the kit's fixed width and length error once.
     - Degrades the replica ratio sigma
     - The merge keeps one device for each row of 50 fingers, as the schematic has them.
     - ``tests/test_merge.py`` (rows stay apart).
   * - R23
     - The sense amplifier's own row needed its neighbours.
     - An ideal stand-in between blocks
     - ``amp_stability`` runs the nulling loop of the drawn cell with the bias schematic.
     - ``amp_stability.pm_null_deg`` in ``signoff/elmas_sense_amp.toml``.
   * - R24
     - The first CI already used most of the cores' time, and extraction slows every bench.
     - Misses the CI time aim
     - With both cells extracted (125 MOS in the sense amplifier, 25 in the row-merged switch),
       one trim sample took 62 s of CPU at tt and the guard bench 324 s. On the schematic a trim
       sample took 28 s to 33 s, and the first CI's table gives the guard bench 184 s at tt. The trim bench's coarse ramp now
       starts 15% under the code's tap value instead of 25%, and its fine ramps run at 0.1 mA/us
       from 1.8 mA under the coarse crossing instead of 0.05 mA/us from 2 mA, which moved the
       threshold of the same samples by 0.03 mA to 0.07 mA and took a sample to 31 s to 39 s.
       The coarse ramp then started after 6 us instead of 12 us, the whole-guard benches took
       ngspice's steps with trtol 3 instead of 1, the guard bench ended at 70 us and the offset
       bench ran one transient at tt, which took about 2,300 CPU-seconds out of the last CI run.
     - The README's simulation cost table and the CPU time that ``.ci/run`` prints.
   * - R25
     - Benches share no results, so the sequencer bench would have run the model on typed-in
       values, and the quiescent bench could not add the logic's current, which left the 40 uA
       stretch row printed on the analog blocks alone.
     - A model figure that is not this circuit's, and a stretch row judged without the logic
     - The sequencer bench runs its own block simulations at tt for the model's parameters, and
       its current steps are multiples of the threshold computed from them. ``make`` takes the
       sequencer through the stock OpenROAD flow into ``build/flow/``, and the quiescent bench
       adds the flow's power at 1.2 V, with the activity of ON, to the current of its transient.
       A missing or garbled power report fails the bench.
     - ``sequencer.failures`` and ``sequencer.unknown_outputs``. The bench fails if the
       testbench's threshold differs from the model's. ``quiescent.analog_ua`` (37.1 uA),
       ``quiescent.logic_ua`` (15.5 uA) and ``quiescent.iq_ua`` (52.6 uA) at tt.
       ``tests/test_flow_reports.py`` and the quiescent tests in ``tests/test_whole_guard.py``.
   * - R26
     - With the ratio error and the offset fitted on the sense path at 40 mA, the model returns
       the transistors' threshold by construction.
     - The agreement row cannot fail
     - The model bench takes R_on and the ratio error from the switch alone (replica drain held
       at the sense tap), the residual from the offset bench's circuit, the ladder and R_sense
       from the reference, the trip points and delay from the comparator bench and the time
       constant from the sense loop's crossover. Only then does it search the transistors'
       threshold at the trimmed code, and the model's own in Icarus.
     - ``model.error_pct``: -0.07% at tt, -0.01% at ss_cold and -0.23% at ff_hot (schematic
       blocks with both drawn cells extracted). The model's ramp and the transistors' fine ramp
       run at the same rate. ``tests/test_model.py`` checks the model on known parameters.
   * - R27
     - The hold capacitors had the hold node on the bottom plate.
     - Substrate coupling onto FG and X2
     - C_h2, C_hold and both C_az halves have the hold node first, on the top plate.
     - LVS of the drawn sense amplifier, which compares the plates in order.
   * - R28
     - The dummies beside the replica share diffusion with VREP and VCORE, while the schematic
       tied every dummy terminal to VIN.
     - Blocks LVS
     - The schematic writes each dummy with the strips it touches in the layout.
     - The lvs check of ``signoff/elmas_switch.toml``.
   * - R29
     - LU.b counts N+ outside NWell, which the switch has none of, so the own check could not
       fail there, and LU.a was checked nowhere.
     - A check that cannot fail
     - ``elmas.rules`` measures LU.b and the wide-metal spacing rules on both cells and LU.a on
       the switch, with ``make rules`` in CI. The switch has NWell ties under every row.
     - ``tests/test_rules.py``: a case just inside and just outside each rule, in both orders, and
       a missing and a garbled file.
   * - R30
     - The start-up bench printed a settling time only for an event that settled, and words for
       one that did not, so a bias that stayed off after a dip passed bias_startup.
     - A check that cannot fail
     - An event that does not settle within the bench's 40 us window prints the window length
       as its settling time, which is beyond the 20 us limit.
     - The planted fault ``bias_startup_feed_on_pg`` (the start-up device's drain on PG in
       place of NG, which leaves the bias off after the ramp and after both dips) must fail
       bias_startup. No wiring slip of the start-up was found that leaves the bias off after the
       0.4 V dip alone, because the dip does not turn the bias core off at any corner.
   * - R31
     - The switch's planted fault narrowed the merged extraction with a text edit of the build
       output.
     - A fault no designer could make in a source
     - The fault drops the main rows from 50 fingers to 5 in the layout script and the
       schematic together, and its build step is ``make netlists layout`` alone.
     - The planted fault ``switch_width_dropped_zero`` must fail switch_drop. No fault's build
       step edits build output.
   * - R32
     - The replica current shares the route to the OTA's inverting input, because the switch
       has one VREP pin.
     - Up to 1.8 mV of offset, unseen
     - A VREP_SENSE port on the replica's drain strip, wired to the sense amplifier's
       VREP_SENSE.
     - Not built. The switch still has one VREP pin until the bias and the gate driver are
       drawn.
   * - R33
     - The noise estimate left out the closed loop and the held kT/C, and no threshold figure
       carries noise.
     - Threshold accuracy stated without its noise term
     - Noise at SENSE with the loop closed and the held kT/C terms, printed as the threshold's
       noise share.
     - ``noise.threshold_share_pct`` (row noise_share, a stretch row that is missed on the
       estimate at four corners and not measured at ss_cold, where the operating point needs
       ngspice's transient fallback). The closed loop and the held kT/C terms wait for the bias and the gate driver to be drawn.
   * - R34
     - The datasheet said that the IREF accuracy cancels, while the threshold follows IREF one
       to one.
     - Unbudgeted threshold error
     - The datasheet gives the threshold with IREF exact and the IREF allowance that the ±10%
       leaves. The trim tool refuses a V(IREF) outside the rppd sheet spread and mismatch.
     - The IREF row of the characteristics, written by ``benches/datasheet.py`` from the CI run
       and tested in ``tests/test_datasheet.py``. ``tests/test_trim_tool.py``: a nominal die,
       half and double V(IREF), each rppd extreme, and a die with two bad readings.
   * - R35
     - The sequencer bench trips in ON at one frame phase only.
     - A sequencer that ignores trips for part of each frame passes
     - Trips at every frame position, with TRIP following TRIP_RAW within the synchroniser.
     - The sequencer bench trips in ON at each of the 64 frame positions, each after its own
       reset, and checks SW_ON and TRIP against TRIP_RAW (``sequencer.failures``, row
       sequencer_bench). The planted faults ``ramp_count_before_trip`` and
       ``retry_count_one_short`` must fail it.
   * - R36
     - The guard needs its clock to cut an overcurrent.
     - No protection while CLK is stopped
     - An asynchronous cut flop, set by TRIP_RAW, gates SW_ON and SW_FULL.
     - The sequencer bench's cases with the clock stopped in every state (SW_ON low within
       10 ns) and TRIP_RAW pulses of 10 ns to 90 ns. The clock-stop case at the end of the scr
       bench, with the whole guard (rows clock_stop_cut and clock_stop_retry).
   * - R37
     - The 'tool:' rows of the drawn cells were no tool faults.
     - Pending reasons that are not true
     - The pending rows say that the rows are held on the schematic until the bias and the gate
       driver are drawn, and list both cells as not built.
     - ``signoff/pending``. Both cells' layouts and configurations are not built yet.
   * - R38
     - The comparator bench drives its inputs through 1 kohm.
     - Delay and trip point without the reference's source impedance
     - The comparator bench drives REF through the reference's own impedance.
     - Not built. It waits for the bias and the gate driver to be drawn.
   * - R39
     - README and datasheet mixed runs.
     - Figures a reader cannot trace
     - Every figure of both comes from one named CI run.
     - README and ``doc/characteristics.rst`` name the CI run that made their figures.
   * - R40
     - CI spent more CPU time than a 2-core CI machine has in 120 minutes.
     - A landing that cannot finish in time
     - One ngspice thread in every run, reltol of 1e-3 in the trim, offset and whole-guard
       benches, a 20 ns or 30 ns step cap where 10 ns was used throughout, and the offset
       bench's second corner run without a reset.
     - The CPU time that ``.ci/run`` prints, and ``doc/ci-time.rst`` with each bench's CPU time
       and figures before and after.
   * - R41
     - A cut that the synchroniser misses leaves the switch off in ON.
     - Core off for good with TRIP and FAULT low
     - The synchroniser samples the cut flop, which is cleared in OFF, and not at the start of
       RAMP. It is also cleared in RESET, ZERO and FAULT, and sampled only in RAMP and ON, so
       the comparator's power-up pulse, which at 1.08 V lasts into ZERO, does not cut the first
       RAMP (``doc/failures/cut-held-from-power-up.rst``).
     - The sequencer bench's short TRIP_RAW pulses at several clock phases in RAMP and ON, each
       of which must end in OFF with TRIP high while the cut flop is set, its first RAMP after
       OFF, which must not go back to OFF, and a TRIP_RAW pulse in ZERO, which must leave TRIP
       low and RAMP uncut (``sequencer.failures``). The load_steps bench at 1.08 V (row
       no_false_trip).
   * - R42
     - The CI budget did not add up with the new benches.
     - A CI that cannot hold the retry bench
     - A per-bench budget that adds up to 9,000 CPU-seconds with room for the retry bench, the
       clock-stop case and the two cells still to be drawn.
     - ``doc/ci-time.rst``, with the cost of the retry bench and the clock-stop case in three
       clean-clone CI runs. All three went over 9,000 CPU-seconds on a slower host (13,006,
       10,423 and 9,983), which stands in ``signoff/pending`` as ``ci:cpu_seconds``.
   * - R43
     - A clock lost in zeroing or in RAMP.
     - Both phases closed at once, or the threshold doubled
     - A clock monitor that drops PHI_AZ first and releases RAMP_HI.
     - Not built. ``doc/sequencer.rst``, the README and the datasheet state what a stopped
       clock does. The monitor is planned.
   * - R44
     - A supply dip in OFF or FAULT.
     - The switch might conduct into a faulted core
     - The unbiased PMOS of R46 holds GATE at VIN in OFF and FAULT.
     - Not built. It waits for the drawn gate driver.
   * - R45
     - The sequencer bench reaches FAULT on a correct design.
     - Frame positions left unchecked
     - RST_N before each frame position.
     - The sequencer bench resets before each frame position and before each landed sequence
       that would reach FAULT. Its run limit is sized from its sequence.
   * - R46
     - The switch conducts at power-up.
     - VCORE rises to 0.67 V for about 0.4 us
     - An unbiased PMOS holds GATE at VIN from the first millivolts of VIN.
     - Not built. It waits for the drawn gate driver and its own row.
