Sequencer
=========

The sequencer (``rtl/elmas_sequencer.sv``) runs the guard from the 10 MHz clock. It zeroes the
sense amplifier before the first turn-on, ramps the switch on softly, holds it fully on, and
cuts it for 10 us when the comparator trips. After the fourth trip in a row it holds the switch
off in FAULT until RST_N. Outputs are registered and reset asynchronously by RST_N, except that
SW_ON and SW_FULL also pass an AND gate with the cut flop, and TRIP an OR gate. The release of
RST_N passes two flops, so the sequencer leaves RESET at the third rising clock edge after RST_N
rises. When you release RST_N at power-up, the switch is fully on 135 clocks later. Hold TRIM
steady while the guard runs, because CODE follows it directly and moves the threshold at once.

States
------

.. list-table::
   :header-rows: 1
   :widths: 12 38 50

   * - State
     - Outputs
     - Leaves when
   * - RESET
     - All low
     - RST_N has risen and passed the two release flops (to ZERO)
   * - ZERO
     - PHI_AZ held high, switch off
     - 32 clocks have passed (to RAMP)
   * - RAMP
     - SW_ON and RAMP_HI high
     - the synchronised cut is high (to OFF, or to FAULT on the fourth trip), or else 100 clocks
       have passed (to ON)
   * - ON
     - SW_ON and SW_FULL high
     - the synchronised cut is high (to OFF, or to FAULT on the fourth trip)
   * - OFF
     - TRIP high, switch off
     - 100 clocks (10 us) have passed (to RAMP)
   * - FAULT
     - TRIP and FAULT high, switch off
     - only RST_N leaves it

The synchronised cut is read as a level in RAMP and ON and is tested before the clock count. A
short that is still present at a retry, a trip that is synchronised in the last RAMP clock and a
missing IREF, which holds TRIP_RAW high, therefore all end in OFF, and the switch never goes fully
on into them. The zeroing frame keeps running in OFF and FAULT.

Cut without a clock
-------------------

A rising TRIP_RAW sets the cut flop asynchronously, and the cut flop holds SW_ON and SW_FULL low
and drives TRIP high at once, with no clock edge. The switch therefore turns off within the gate
delays of the sequencer's output, and the cut ends its own TRIP_RAW about 80 ns later, because the
replica turns off with the switch. The two-flop synchroniser samples the cut flop, not TRIP_RAW,
so a trip shorter than a clock, or one that comes and goes while the clock is stopped, still
reaches OFF at the third rising edge once the clock runs. The clock clears the cut flop wherever
the switch is off anyway: in OFF and FAULT, in RESET, because RST_N does not reach it, and in
ZERO, where the sense amplifier is zeroing and the comparator's output means nothing. It is not
cleared at the start of RAMP, where the synchroniser would still hold the old cut for two clocks
and send the fresh RAMP straight back to OFF. The synchroniser samples the cut only while SW_ON is
commanded (RAMP and ON), and TRIP shows the cut only then, so a TRIP_RAW pulse in RESET or ZERO
changes no output. A TRIP_RAW that is still high when RAMP begins holds the switch cut and reaches
OFF at the third clock of RAMP.

Note that the cut needs no clock, but the rest of the guard does. If the clock stops while
PHI_AMP is low, the sense amplifier stays in its hold and the replica current is frozen, so an
overcurrent is not seen until the clock runs again. If the clock stops in RAMP, RAMP_HI stays high
and the threshold stays doubled. A clock monitor for both cases is planned.

Retry limit
-----------

A 2-bit counter counts the trips that end RAMP or ON. The fourth counted trip goes to FAULT in
place of OFF. The counter clears after 10,000 clocks (1 ms) of ON with no trip, and a trip restarts
that count of ON. A reset clears the counter and FAULT, which includes the reset that a supply
drop gives the logic.

Zeroing frame
-------------

In RAMP, ON and OFF the sequencer repeats a frame of 64 clocks (6.4 us). PHI_AMP falls at the
start of a frame, PHI_AZ is high for clocks 1 to 4, clock 5 is a gap, and PHI_AMP is high again
from clock 6 to clock 63. The two phases are never high together, and one clock separates each
fall from the other phase's rise. During ZERO, PHI_AZ is held high and PHI_AMP low, and the frame
after ZERO starts at its gap clock, so PHI_AMP rises one clock after RAMP begins.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 8 66

   * - Port
     - Direction
     - Width
     - Description
   * - clk
     - input
     - 1
     - 10 MHz clock
   * - rst_n
     - input
     - 1
     - Active-low reset, asserted asynchronously and released through two flops
   * - trip_raw
     - input
     - 1
     - Comparator output, asynchronous. It sets the cut flop, which two flops synchronise
   * - trim
     - input
     - 4
     - Threshold code
   * - sw_on
     - output
     - 1
     - Switch on through the soft-start sink (RAMP and ON)
   * - sw_full
     - output
     - 1
     - Switch gate pulled fully down (ON)
   * - ramp_hi
     - output
     - 1
     - Shorts one half of R_sense, which doubles the threshold (RAMP)
   * - phi_az
     - output
     - 1
     - Zeroing phase of the sense amplifier
   * - phi_amp
     - output
     - 1
     - Amplifying phase of the sense amplifier
   * - trip
     - output
     - 1
     - High while the cut flop cuts the switch in RAMP or ON, in OFF and in FAULT
   * - fault
     - output
     - 1
     - High in FAULT, after the fourth trip in a row, until RST_N
   * - code
     - output
     - 4
     - Tap code to the reference, equal to trim at all times

Verification
------------

You run both tests with::

    signoff sim signoff/elmas.toml sequencer --corner tt

The command bench ``benches/sequencer.py`` first simulates the switch, the reference, the
comparator, the offset circuit and the sense loop's crossover at tt, as the model bench does, and
writes the model's parameters into the testbench's include file. It takes the code whose settled
model threshold lies nearest 40 mA and gives it to TRIM. The testbench ``benches/sequencer_tb.sv``
connects the sequencer to the real-number sense model in Icarus, and the core draws its load only
while SW_ON is high. The loads are 0.5, 1.5 and 4 times the model's settled threshold.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Check
     - What must hold
   * - State sequence
     - At every change of state over the whole run, ZERO begins at the third rising edge after
       the release, ZERO lasts 32 clocks, RAMP lasts 100 clocks before ON, OFF lasts 100 clocks
       before RAMP, OFF or FAULT begins at the third rising edge after TRIP_RAW rose, FAULT
       follows the fourth counted trip and no other, FAULT is left only by a reset, RESET is
       entered only by a reset, the outputs form one of the states, and CODE equals TRIM.
   * - Cut at every rise of TRIP_RAW
     - 10 ns after TRIP_RAW rises, SW_ON and SW_FULL are low, and TRIP is low in ZERO and high
       in every state after it.
   * - Trip in ON
     - A step from 0.5 to 1.5 times the threshold cuts the switch within the bound below and at
       the time that its frame position predicts.
   * - Hold-off and restart
     - OFF lasts 100 clocks, and the retry goes through RAMP to ON.
   * - TRIP_RAW pulse shorter than a clock
     - A 30 ns pulse between a rising and a falling edge cuts the switch and reaches OFF.
   * - Four trips into a persisting overcurrent
     - With 1.5 times the threshold left on, three retries each trip in ON, and the fourth trip
       ends in FAULT.
   * - FAULT held until RST_N
     - FAULT holds for 20 frames, the zeroing frame keeps running, and a TRIP_RAW pulse with the
       clock stopped changes nothing. A reset then starts the sequence again.
   * - Retry into a short
     - With 4 times the threshold, two retries each leave RAMP for OFF, and SW_FULL never rises.
   * - Trip in the last RAMP clock
     - The step is timed so that TRIP_RAW rises 97.5 clocks after RAMP begins, and the
       synchronised cut first reads high in the last RAMP clock. RAMP must then end in OFF after
       its 100 clocks, and SW_FULL must not rise.
   * - Missing IREF
     - With IREF at zero, the first RAMP and two retries end in OFF, the third retry ends in
       FAULT, and SW_ON rises only once, because the cut holds it low through every retry.
   * - Retries cleared by 1 ms of ON
     - Three trips, 1.1 ms of ON, then three more trips without FAULT and a fourth with it.
   * - ON count restarted by every trip
     - Trips with 0.6 ms of ON between them end in FAULT at the fourth.
   * - Trip in ON at every frame position
     - At each of the 64 frame positions, after its own reset so that the retry limit does not
       end the sweep, the trip cuts the switch at the predicted time and OFF lasts 100 clocks.
   * - TRIP_RAW pulses in RAMP and ON
     - Pulses of 10, 50 and 90 ns at 10, 40, 60 and 95 ns after a rising edge each reach OFF,
       and every fourth reaches FAULT.
   * - TRIP_RAW pulses with the clock stopped
     - In RAMP and in ON, pulses of 10 and 90 ns with the clock stopped high or low hold the
       switch off and TRIP high while it stays stopped, and reach OFF, or FAULT at the fourth,
       once it runs.
   * - Trip in every state with the clock stopped
     - A TRIP_RAW pulse in RESET changes no output. A pulse in ZERO leaves TRIP low, and RAMP
       follows after the 32 clocks of ZERO. In RAMP, ON and OFF the switch is low within 10 ns
       and stays so while the clock is stopped. In RAMP and ON the sense model trips with
       PHI_AMP high, and TRIP_RAW falls again before the clock runs. A TRIP_RAW that is still
       high when ZERO or OFF ends cuts RAMP at once and ends in OFF at its third clock.
   * - Reset in every state
     - A reset in RESET, ZERO, RAMP, ON, OFF and FAULT sets every output to its reset value
       within 1 ns, and the sequence then starts again through ZERO and RAMP to ON.
   * - Zeroing frame
     - At every edge of PHI_AZ and PHI_AMP the two are never high together, and the last fall
       of the other phase lies at least one clock back. Every frame has the pattern above and
       lasts 64 clocks, and PHI_AMP rises one clock after every fall of PHI_AZ.

The trip response is measured from the load step to the fall of SW_ON. Its bound is taken from
the model's parameters. The replica current settles from its present value towards the new one
with the loop's time constant τ, and passes the rising trip point after
t_settle = τ ln((I_new − I_now) / (I_new − I_trip)). The response must lie between
t_settle + t_cmp and 6 clocks + t_settle + t_cmp, because the follower can be held for the first 6
clocks of a frame. Both bounds have 2 ns of slack for the model's 1 ns step. The bench also
predicts the response at its frame position, within the same slack.

Every wait of the bench adds its own limit in clocks, and the run stops with a failed check once
the clock count passes their sum.

The reset test ``benches/sequencer_reset_tb.sv`` holds CLK, TRIM and TRIP_RAW unknown while RST_N
is low, with the clock running only in the last 5 reset clocks. From the release, TRIM is 10 and
TRIP_RAW is 0. The eleven output bits are sampled at both edges of every clock until the sequencer
has passed ZERO into RAMP, and for at least 40 clocks, and every bit that was unknown (X or Z) at
any sample is counted. CODE follows TRIM, so it is known only from the release.

Results
-------

The figures below come from the CI run of commit fe7ac19 (``.ci/run`` on a clean clone), in which
``signoff run signoff/elmas.toml`` ran the command above at tt. The model's parameters came from
block simulations at tt with the sense amplifier and the switch extracted and the other blocks
from their schematics: R_on 0.409 ohm, ratio error +0.00035%, residual offset 0.034 mV, τ 586 ns,
R_sense 6429 ohm, ladder 30717 ohm, rising and falling trip points 1.62% above and 1.50% below the
reference, t_cmp 150 ns rising and 58 ns falling. Code 8 settles at 40.56 mA.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Limit
     - Result at tt
   * - Failed checks (sequencer.failures)
     - 0
     - 0 of 8,952 checks
   * - Unknown outputs after reset (sequencer.unknown_outputs)
     - 0
     - 0, after 40 clocks with RAMP reached
   * - Trip response, 20.28 mA to 60.85 mA, over the 64 frame positions
     - 555 ns to 1159 ns
     - 557.3 ns to 1157.3 ns, each 0.5 ns after its prediction
   * - TRIP_RAW in the last RAMP clock test
     - 97 to 98 clocks into RAMP
     - 97.5 clocks

Two planted faults test the sequencer, and signoff's run of the command on each patched copy
failed in the same CI run. ``tests/faults/ramp_count_before_trip.patch`` tests the RAMP count
before the trip and gave 2 failed checks of 8,952, both at the trip in the last RAMP clock
(``last_ramp_clock_trip_ends_in_off`` and ``off_to_ramp_after_its_clocks``).
``tests/faults/retry_count_one_short.patch`` compares the retry count with one retry too few and
gave 68 failed checks of 8,818, the first of them ``cut_to_fault_on_the_fourth_trip``, where the
third trip into the persisting overcurrent went to FAULT.
