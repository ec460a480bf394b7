######################
ELMAS latch-up guard
######################

ELMAS guards the supply of a 1.2 V core domain in IHP SG13G2 against latch-up. You place it
between the chip's 1.2 V supply (VIN) and your core's supply rail (VCORE). A wide PMOS switch
feeds the core, and a replica finger of the same switch carries one thousandth of the core
current, because an auto-zeroed sense amplifier forces the replica's drain to the switch's
drain. When the core current passes the trimmed threshold of 40 mA, the guard turns the switch
off for 10 us so that a latched parasitic SCR in your core releases, then turns it on again at a
limited slew. A retry into an overcurrent that persists ends in OFF again. After the fourth
trip in a row the guard stops retrying, holds the switch off and raises FAULT until you reset it.
The cut itself needs no clock.

The threshold is set once on the tester by a one-point trim. Its accuracy after trim, over
process, supply, temperature and mismatch, is the guard's main figure.

Block diagram
=============

::

    VIN ──┬─────────────────────────────────┬──────────────── elmas_bias (1 uA branches)
          │                                 │
     elmas_switch ◄── GATE ── elmas_gate_driver ◄── SW_ON, SW_FULL
     1000 fingers + replica                 │
          │        │                        │
        VCORE    VREP ◄─┐                   │
          │   VCORE_SENSE ──► elmas_sense_amp ◄── PHI_AZ, PHI_AMP
          │                    │ (auto-zeroed OTA, held follower)
          │                  SENSE ──────────────────────── VSENSE
          │                    │
          │             elmas_reference ◄── IREF, CODE[3:0], RAMP_HI
          │                    │ REF
          │             elmas_comparator ── TRIP_RAW
          │                    │
          │             elmas_sequencer ◄── CLK, RST_N, TRIM[3:0] ── TRIP
          ▼
        your core

The replica current flows in the sense resistor R_sense (9 rppd units). The comparator compares
V(SENSE) with a tap of an rppd ladder of 43 units that carries the reference current, and code k
takes 28 + k units. The nominal threshold is therefore 1000 × 10 uA × (28 + k) / 9, so code 8
gives 40 mA, and only ratios of rppd values enter.

Pins
====

========= ========= ===========================================================================
Pin       Direction Description
========= ========= ===========================================================================
VIN       supply    Input supply, 1.08 V to 1.32 V
VSS       ground    Ground
VCORE     output    Switched core supply
IREF      input     Reference current, 10 uA into the pin; its voltage is the ladder top
CLK       input     10 MHz clock
RST_N     input     Active-low reset
TRIM[3:0] input     Threshold code from the trim (see the code table)
VSENSE    output    Sense node, read during trim only
TRIP      output    High while the switch is held off after a trip, and in FAULT
FAULT     output    High after the fourth trip in a row, until RST_N
========= ========= ===========================================================================

Operating conditions
====================

=============================== ================ ==============================================
Condition                       Range            Note
=============================== ================ ==============================================
VIN                             1.08 V to 1.32 V
Junction temperature            -40 C to 125 C
CLK                             10 MHz           sets the 10 us hold-off and the zeroing frame
IREF                            10 uA            from a current source; the threshold follows it
Normal core load                0 mA to 20 mA    steps with 10 ns edges cause no trip
Core decoupling on VCORE        2 nF             the restart slew is sized for it
VIN decoupling at the pin       at least 100 pF  see below
=============================== ================ ==============================================

Electrical characteristics
==========================

The table gives the least, typical (tt) and greatest figure over the five sign-off corners: tt,
ss_cold (ss, 1.08 V, -40 C), ss_hot (ss, 1.08 V, 125 C), ff_cold (ff, 1.32 V, -40 C) and ff_hot
(ff, 1.32 V, 125 C), with the rppd and MIM passives at their slow extreme on the slow corners and
at their fast extreme on the fast ones. Rows with mismatch give the 3-sigma bounds of 30
fixed-seed samples at each corner, so the typical column holds two figures there. The Source
column says where each figure comes from:

- extracted: the sense amplifier and the switch are simulated from their extracted layouts and
  the gate driver, reference, comparator and bias from their schematics. Parasitic capacitance
  is extracted, wire resistance is not.
- schematic: the block is simulated from its schematic alone.
- model: the real-number model against the transistors.
- estimate: an estimate from ngspice's .noise, because ngspice has no periodic noise analysis.

.. include:: characteristics.rst

The first-stage gain meets its own 60 dB aim, which keeps the finite-gain part of the residual
offset small (61.4 dB worst, ff_hot, stability bench on the extracted sense amplifier). The noise
share is a stretch aim and is missed on the estimate, as discussed under Limitations.

Sense loop stability
====================

The sense loop is broken at the follower gate and its loop gain is taken from one voltage and one
current injection. The phase margins at 1 mA and 35 mA of load are in the table above. The plot
shows the loop at tt, from ``make plots`` on commit 590d77d, which runs ``signoff sim
signoff/elmas.toml stability --corner tt`` (sense amplifier and switch extracted) and draws the
loop data that the bench keeps in its run folder.

.. image:: loop_gain.png

In that run the loop crosses over at 31.4 kHz with 90.0 deg of margin at 1 mA, and at 0.271 MHz
with 88.0 deg at 35 mA, where the follower's transconductance is higher. The nulling loop, which closes only while the amplifier zeroes, and
the loop with the replica saturated during RAMP have their own rows.

Trip response and restart
=========================

The trip response is measured from a 10 mA to 200 mA step with 10 ns edges, placed at the start
of a zeroing phase, when the sense loop is held and cannot respond at first, to the switch being
off. It includes the hold, the comparator, the cut flop and the gate pull-up. The cut flop turns
the switch off without waiting for a clock edge, so the two-flop synchroniser is no longer part of
the response. The switch turns off in 20 ns to 40 ns, so that 200 mA falling through 1 nH of
package inductance lifts VIN by only a few percent.

The response is 0.90 us (ff_cold) to 1.05 us (ss_hot) in the CI run of commit fe7ac19, against
1.16 us to 1.27 us before the cut needed no clock, when the synchroniser was part of it.

The plot is the guard bench at tt in the CI run of commit fe7ac19 (sense amplifier and switch
extracted, the other blocks from their schematics), drawn by the demo's script. A 60 mA pulse trips
the guard, which holds off for 10 us and restarts at a limited slew, with half of R_sense shorted
(RAMP_HI) so that the decoupling's charging current doesn't trip it. From 46 us a persisting 60 mA
overcurrent trips it again, and the retry ends in OFF as soon as SW_FULL rises.

.. image:: guard_tt.png

Response against overdrive
--------------------------

The 2 us limit holds for the 200 mA step of the table. A smaller overcurrent is cut later,
because the replica current settles towards the new level with the sense loop's time constant and
passes the trip point later, and a step whose crossing would fall in the first 6 clocks of a
zeroing frame waits out that hold as well. ``doc/response_overdrive.rst`` records the slowest
response over the frame at 1.2, 1.5, 2 and 5 times the 40 mA threshold from the real-number model
at the five corners, and from the whole guard at 1.5 times at tt and ff_hot, placed in the
model's slowest window (``make overdrive`` on commit 85c42b8, outside CI). The plot shows both.

.. image:: response_overdrive.png

In the model, the slowest cut, from the step to the fall of SW_ON, is 0.81 us to 0.92 us at 5
times, 1.00 us to 1.24 us at 2 times and 1.17 us to 1.55 us at 1.5 times over the corners. At 1.2
times (48 mA) it is 1.47 us to 1.71 us at tt and the cold corners, and over 2 us at the hot
corners: 2.03 us at ss_hot and 2.14 us at ff_hot. The whole guard at 1.5 times took 1.51 us (tt)
and 1.83 us (ff_hot) from the step until the supply current was below 5 mA, with the sense
amplifier and the switch extracted. SW_ON fell 0.16 us (tt) and 0.23 us (ff_hot) later than in
the model, so the model's figures at the other levels read low by about that much. An
overcurrent just above the threshold can therefore take more than 2 us to be cut at high
temperature, which the specification's 2 us for a 200 mA step does not cover.

The asynchronous cut gains 276 ns to 299 ns over a cut through the synchroniser at every level
and corner in the model, close to the three clock periods that the synchroniser can add. Through
the synchroniser the slowest cut at 1.5 times would be 1.46 us to 1.84 us, and at 1.2 times it
would pass 2 us at ss_hot and ff_hot by 0.31 us and 0.44 us.

VIN decoupling
--------------

The guard's benches feed VIN through 20 mohm of source, 1 nH and 0.1 ohm of package, with 100 pF
at the pin. With that network the VIN peak at a 200 mA trip is given in the table. With less
decoupling or more inductance the peak rises in proportion to the current over the turn-off time
times the inductance, and you should keep at least 100 pF of on-chip decoupling within the
guard's VIN connection.

Retry limit and FAULT
---------------------

Each trip that ends RAMP or ON is counted. The first three trips in a row each give 10 us of
hold-off and a retry, and the fourth holds the switch off, with TRIP and FAULT high, until you pull
RST_N low. The count clears after 1 ms of ON with no trip, so a core that latches up now and then
is never locked out, while a core that fails at every retry is given up within about 40 us. In the
retry bench of the CI run of commit fe7ac19, the guard came up to ON and the load on VCORE then
stepped from 10 mA to a persisting 120 mA at 13.7 us. At every corner the guard cut the switch
four times, retried three times, and FAULT rose at the fourth cut, 34.6 us (ff_hot) to 40.0 us
(ss_hot) after the step, and held the switch off with TRIP and FAULT high for the 12 us that the
bench then ran (row retry_limit). The plot shows the run at tt: each retry ramps the switch on
and trips early in RAMP, because 120 mA lies above the doubled threshold of RAMP as well. The plot
is drawn by ``benches/retry_plot.py`` from that run's waveform, and ``make plots`` draws it again
from a new run at tt.

.. image:: retry_tt.png

A reset of the logic clears FAULT, and that includes the reset that a supply drop gives it, so a
supply dip deep enough to reset the sequencer starts the guard again from RESET.

Without a clock
---------------

The comparator's output sets a cut flop that turns the switch off with no clock edge, so an
overcurrent is cut while CLK is stopped, as long as the sense amplifier was amplifying when CLK
stopped. Once CLK runs again the guard goes through OFF and retries as usual. The clock-stop case
of the SCR bench stops CLK with PHI_AMP high and steps the load from 20 mA to 80 mA. The supply
current fell below 10% of its peak 0.58 us (tt) and 0.73 us (ss_hot) after the step in the CI run
of commit fe7ac19, against an own limit of 2 us at those two corners (row clock_stop_cut), and
0.48 us to 0.78 us over all five corners. At every corner OFF and the retry followed once CLK ran,
the retry 10.2 us after the restart (row clock_stop_retry).

Two cases are not covered. If CLK stops while PHI_AMP is low, the sense amplifier stays in its
hold and the replica current stays frozen, so an overcurrent is not seen until CLK runs. If CLK
stops in RAMP, RAMP_HI stays high and the threshold stays doubled. A clock monitor for both cases
is planned.

Reference current
=================

The threshold is I_th = 1000 × I_ref × R_tap / R_sense. The trim removes the ratio of the rppd
resistors, the replica's ratio error and the sense amplifier's residual offset, but not the
reference current, because the trim reads V(VSENSE) against V(IREF) while the tester's IREF
flows. After trim the threshold is therefore

    I_th = 40 mA × I_ref(in use) / I_ref(at trim)

so it follows IREF one to one. An IREF 5% low in your system gives a threshold 5% low.

The first row of the electrical characteristics is the threshold with IREF exactly equal to its
value at trim. The second row is what that leaves of the ±10% limit for IREF: the current that
feeds IREF in your system, against the current the tester used at trim, must stay within those
bounds over your supply, temperature and lifetime. The tester's own IREF error enters the same
way and is removed only if your system uses the same source.

The trim tool also checks V(IREF) itself. With 10 uA the ladder top reads 0.2749 V to 0.3391 V
over the rppd sheet spread and mismatch at 27 C, and a die that reads outside that is refused, because a wrong
reference current or a broken ladder would be trimmed into a wrong threshold (see the trim
procedure below).

Threshold against code
======================

Code k puts the nominal tap at 10 mA × (28 + k) / 9, from 31.1 mA at code 0 to 47.8 mA at
code 15 in steps of 1.11 mA. The comparator's rising trip point sits about 1.6% above the tap.
The trim places the rising trip point of each die at 40 mA, so the code absorbs the replica's
ratio error, the residual offset and the rppd mismatch at 27 C and 1.2 V. What remains at the
corners is in the table above.

The plots come from the real-number model with its parameters taken from block simulations at
each corner (``make records``). They are model figures, not transistor ones. ``doc/model_records.rst``
holds the tables and the runs.

.. image:: model_threshold_code.png

.. image:: model_threshold_temperature.png

Noise
=====

ngspice has no periodic noise analysis, so the noise of the clocked sense amplifier is an
estimate from .noise in its amplifying phase, integrated from 1 Hz to 3 MHz and referred to its
inputs. The table gives it as an rms share of the switch drop at 40 mA. About 30 uV of it is
flicker noise, which the auto-zero removes in large part, so the estimate is pessimistic.

Quiescent current
=================

The quiescent current excludes the replica current (the core current over 1000) and the
reference current. It is the analog blocks' current, measured in a transient of the whole guard
at zero load at tt, plus the sequencer's current at 10 MHz from the power report of its routed
layout (``doc/flow.rst``). The table gives the sum. The quiescent bench prints the two parts
apart, and the logic's part is on the high side, because the OpenROAD release here counts the
registers' clock-pin energy about twice. The logic's activity is recorded in the first frames of
ON, where the 14-bit count of ON that clears the retries still counts. That count stops after 1 ms
of ON, so the logic draws less in a long ON, by an amount that was not simulated. In the CI run of
commit fe7ac19 the analog blocks drew 37.3 uA and the logic 24.4 uA, against 15.5 uA for the
logic before the retry counter and the cut flop, when the count stopped at the start of ON.

.. include:: sequencer.rst

.. include:: trim.rst

Layout
======

Two cells are drawn in Magic from the kit's device generators. Both are clean in DRC and match
their schematics in LVS.

=============== =================== ===============
Cell            Size                Area
=============== =================== ===============
elmas_sense_amp 265.1 um by 95.9 um 25,426 um\ :sup:`2`
elmas_switch    91.4 um by 147 um   13,436 um\ :sup:`2`
=============== =================== ===============

.. image:: elmas_sense_amp_layout.png

.. image:: elmas_switch_layout.png

The gate driver, reference, comparator and bias are not drawn yet, and the sequencer is placed
and routed on its own by the kit's OpenROAD flow. ``doc/layout.rst`` describes the drawn cells.

Limitations
===========

- The noise estimate exceeds the share that the threshold budget books for noise, and it was not
  measured at ss_cold, where the noise bench's operating point needs ngspice's transient fallback.
- The quiescent current with the logic's share misses the 40 uA stretch aim.
- ``make crossings`` was last run before the sense amplifier got its level-shift followers, so
  ``doc/crossings.rst`` holds the earlier first stage's figures.
- At the crossing of slow MOS with fast passives at -40 C and 1.08 V, the stability bench found
  no operating point for the amplifying phase with the earlier first stage (``doc/crossings.rst``).
- The cut needs no clock, but the sense path does. If CLK stops while PHI_AMP is low, the
  sense amplifier stays in its hold and an overcurrent is not seen until CLK runs again. If CLK
  stops in RAMP, the threshold stays doubled. A clock monitor for both cases is planned.
- A supply drop deep enough to reset the logic clears FAULT, and the guard then starts again from
  RESET.
