Sequencer
=========

The sequencer (``rtl/elmas_sequencer.sv``) runs the guard from the 10 MHz clock. It zeroes the
sense amplifier before the first turn-on, ramps the switch on softly, holds it fully on, and
cuts it for 10 us when the comparator trips. All outputs are registered, and RST_N resets them
asynchronously. TRIP_RAW passes two synchronising flops, and the release of RST_N passes two
flops as well, so the sequencer leaves RESET at the third rising clock edge after RST_N rises.
When you release RST_N at power-up, the switch is fully on 135 clocks later. Hold TRIM steady
while the guard runs, because CODE follows it directly and moves the threshold at once.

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
     - the synchronised trip is high (to OFF), or else 100 clocks have passed (to ON)
   * - ON
     - SW_ON and SW_FULL high
     - the synchronised trip is high (to OFF)
   * - OFF
     - TRIP high, switch off
     - 100 clocks (10 us) have passed (to RAMP)

The trip is read as a level in RAMP and ON and is tested before the clock count. A short that is
still present at a retry, a trip that is synchronised in the last RAMP clock and a missing IREF,
which holds TRIP_RAW high, therefore all end in OFF, and the switch never goes fully on into
them. From a rising TRIP_RAW the switch turns off at the third rising clock edge, 200 ns to 300 ns
later.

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
     - Comparator output, synchronised by two flops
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
     - High while the switch is held off after a trip (OFF)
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
       before RAMP, RESET is entered only by a reset, the outputs form one of the five states,
       and CODE equals TRIM.
   * - Trip in ON
     - A step from 0.5 to 1.5 times the threshold turns SW_ON and SW_FULL off and TRIP on
       together, within the bound below.
   * - Hold-off and restart
     - OFF lasts 100 clocks, and the retry goes through RAMP to ON.
   * - Retry into a persisting overcurrent
     - With 1.5 times the threshold left on, two retries each end in OFF.
   * - Retry into a short
     - With 4 times the threshold, two retries each leave RAMP for OFF, and SW_FULL never rises.
   * - Trip in the last RAMP clock
     - The step is timed so that TRIP_RAW rises 97.5 clocks after RAMP begins, and the
       synchronised trip first reads high in the last RAMP clock. RAMP must then end in OFF
       after its 100 clocks, and SW_FULL must not rise.
   * - Missing IREF
     - With IREF at zero, the first RAMP and three retries all end in OFF, and SW_FULL never
       rises.
   * - Reset in every state
     - A reset in RESET, ZERO, RAMP, ON and OFF sets every output to its reset value within
       1 ns, and the sequence then starts again through ZERO and RAMP to ON.
   * - Zeroing frame
     - At every edge of PHI_AZ and PHI_AMP the two are never high together, and the last fall
       of the other phase lies at least one clock back. Every frame has the pattern above and
       lasts 64 clocks, and PHI_AMP rises one clock after every fall of PHI_AZ.

The trip response is measured from the load step to the rise of TRIP. Its bound is taken from
the model's parameters. The replica current settles from its present value towards the new one
with the loop's time constant τ, and passes the rising trip point after
t_settle = τ ln((I_new − I_now) / (I_new − I_trip)). The response must lie between
t_settle + t_cmp + 2 clocks and 6 clocks + t_settle + t_cmp + 3 clocks, because the follower can
be held for the first 6 clocks of a frame and the synchroniser and output register take 2 to 3
clocks. Both bounds have 2 ns of slack for the model's 1 ns step.

The reset test ``benches/sequencer_reset_tb.sv`` holds CLK, TRIM and TRIP_RAW unknown while RST_N
is low, with the clock running only in the last 5 reset clocks. From the release, TRIM is 10 and
TRIP_RAW is 0. The ten output bits are sampled at both edges of every clock until the sequencer has
passed ZERO into RAMP, and for at least 40 clocks, and every bit that was unknown (X or Z) at any
sample is counted. CODE follows TRIM, so it is known only from the release.

Results
-------

The figures below come from the CI run of commit 590d77d (``.ci/run`` on a clean clone), in which
``signoff run signoff/elmas.toml`` ran the command above at tt. The model's parameters came from
block simulations at tt with the sense amplifier and the switch extracted and the other blocks
from their schematics: R_on 0.409 ohm, ratio error +0.00035%, residual offset 0.034 mV, τ 586 ns,
R_sense 6429 ohm, ladder 30717 ohm, rising and falling trip points 1.62% above and 1.50% below the
reference, and t_cmp 150 ns. Code 8 settles at 40.56 mA.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Limit
     - Result at tt
   * - Failed checks (sequencer.failures)
     - 0
     - 0 of 536 checks
   * - Unknown outputs after reset (sequencer.unknown_outputs)
     - 0
     - 0, after 40 clocks with RAMP reached
   * - Trip response, 20.28 mA to 60.85 mA
     - 755 ns to 1459 ns
     - 764 ns, four times
   * - TRIP_RAW in the last RAMP clock test
     - 97 to 98 clocks into RAMP
     - 97.5 clocks

The planted fault ``tests/faults/ramp_count_before_trip.patch`` tests the RAMP count before the
trip. In the same CI run, signoff's run of the command on the patched copy gave 1 failed check of
538, the trip in the last RAMP clock, which went to ON for one clock before OFF.
