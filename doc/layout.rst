Layouts
=======

Two cells are drawn, each by one Magic script in ``layout/`` that places the kit's device
generators and paints the wires. ``make layout`` writes their GDS files into ``build/layout/``,
``make rules`` measures LU.a, LU.b and the wide-metal spacing rules of the specification on them
with ``elmas.rules``, and ``make pictures`` draws the two pictures below (``layout/pictures.py``).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area (signoff figure)
   * - elmas_sense_amp
     - 265.1 um by 95.9 um
     - 25,426 um\ :sup:`2`
   * - elmas_switch
     - 91.4 um by 147 um
     - 13,436 um\ :sup:`2`

Sense amplifier
---------------

.. image:: elmas_sense_amp_layout.png

The transistors stand in rows on the left, one finger a device, with their pins taken on Metal4
to Metal3 rails in the channels between the rows. The input pair and the nulling pair are split
into halves and drawn ABBA with a dummy at each row end, and the level-shift followers stand
beside the input pair with the pair's finger. The folding sources, cascodes and mirror are
interdigitated. Every NMOS channel has a substrate tie strip. The two C_az halves sit
side by side, mirror-symmetric, followed by the stage-2 hold capacitor, C_hold and the Miller
capacitor (two plates in parallel), each with its hold node on the top plate. The clock rails run on Metal3 along the top
edge and cross none of NA, NB, X2 or FG.

Switch
------

.. image:: elmas_switch_layout.png

The switch (``layout/elmas_switch.tcl``) is drawn by one Magic script that places the kit's
``sg13_lv_pmos`` generator and paints the wires. ``make layout`` writes
``build/layout/elmas_switch.gds`` and the row-merged netlist ``build/layout/elmas_switch.merged.spice``.
The cell measures 91.4 um by 147 um (13,436 um\ :sup:`2`, the ``elmas_switch.area_um2`` figure of
``signoff run signoff/elmas_switch.toml``).

Floorplan
~~~~~~~~~

The 1000 main fingers (5 um by 0.13 um) stand in 20 rows of 50 at a pitch of 0.51 um, one row every
6.8 um. The replica is the middle finger of row 10, with two dummies on each side at the same pitch,
so the middle row holds 25 main fingers, two dummies, the replica, two dummies and 25 main fingers
on one diffusion. Every gate is contacted at the top of its row, and a Metal1 bar joins the gates of a
row to the gate rail (Metal2) on the left edge. The dummies' gates are tied to VIN.

An N+ well tie runs under every row, with the source strips' Metal1 taken down onto it, so no P+
diffusion lies more than 7 um from a tie (LU.a asks for 20 um).

Straps
~~~~~~

Each row's source and drain strips drop through Via2 into half-row bars on Metal3, the sources into
one half and the drains into the other. Neighbouring rows are mirrored, so like halves meet and are
merged across the gap between rows. Metal3, Metal4 and Metal5 form one stack over each bar, and
TopMetal1 and TopMetal2 bars lie over them, 2.1 um apart at the middle of each row. The VIN bars
reach out to a bus on the left and the VCORE bars to a bus on the right. VIN enters at the bottom of
its bus and VCORE leaves at the top of its own. Each bus is drawn in steps, 2.2 um wide plus 27 um in
proportion to the current that it carries past a row, so the sum of the two bus drops is nearly
the same for every row.

The wide lines keep the wide-metal spaces of the specification: 0.3 um between Metal3 to Metal5 bars
(0.24 um is needed for widths over 0.39 um) and at least 2.1 um on TopMetal1 and TopMetal2. No TopMetal2
line wider than 5 um runs for more than 50 um beside another net.

Kelvin taps
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - VIN
     - TopMetal2
     - bottom of the left bus
   * - VCORE
     - TopMetal2
     - top of the right bus
   * - GATE
     - Metal2
     - bottom of the gate rail
   * - VREP
     - Metal2
     - on the replica's drain strip
   * - VCORE_SENSE
     - Metal2
     - end of the sense lead on the right, which starts at the idle strip beside the replica

VCORE_SENSE starts at an idle strip between the replica's drain dummy and the first main drain of
the right half, joined to that drain strip at its lower end. The strip and the lead carry no
current. VREP is the replica's drain strip itself, and a lead to the left edge gives the level above
a way in.

The replica's strips carry one finger's current, while a main strip is shared by two conducting
fingers. The replica and its dummies are therefore generated with 45% contact coverage (6 of the
14 contacts of a main strip, on the same grid) and 50% Via1 coverage (6 of 12), so each contact and
via carries the same current as in a main strip.

Kelvin error
~~~~~~~~~~~~

The Kelvin row (``kelvin_error``) holds the difference between what the sense taps see and the
average main finger's drain-source voltage at 40 mA to 0.1 mV at ff_cold. The kelvin bench sinks
exactly one thousandth of the load from VREP and reports V(VREP) less the voltage of the idle sense
strip, both from the switch extracted with wire resistance. It reads -0.0046 mV at ff_cold (kelvin
bench, gate driver and bias as schematics), so the replica would read 0.04% low.

The hand estimate below uses the target sheet and via resistances of the SG13G2 Process
Specification (Rev. 1.2), section 2.13 "Resistances, Line Width Deltas, Temperature Coefficients"
(Metal1 110 mohm/sq, Metal2 to Metal5 88 mohm/sq, TopMetal1 18 mohm/sq, TopMetal2 11 mohm/sq) and
section 2.14 "Contact & Via Resistances" (17 ohm a contact, 9 ohm a Via1). A negative term makes
the replica read low.

.. list-table::
   :header-rows: 1
   :widths: 40 40 20

   * - Term
     - Reasoning
     - Estimate
   * - Contacts and Via1 of the strips
     - A main strip has 14 contacts and 12 vias (1.96 ohm) at 80 uA, 0.157 mV. A replica strip has
       6 and 6 (4.33 ohm) at 40 uA, 0.173 mV. The difference falls on both the source and the drain.
     - -0.032 mV
   * - TopMetal bars along a row
     - A merged bar is 4.7 um by 30.8 um of TopMetal1 and TopMetal2 in parallel (6.8 mohm/sq,
       45 mohm) and feeds 4 mA from one end. The middle finger sees 0.038 of R I more than the
       average, on the VIN and the VCORE bar alike.
     - -0.014 mV
   * - Buses along the array
     - Each bus is 136 um of TopMetal1 and TopMetal2, 2.2 um plus 27 um in proportion to its
       current. The 2.2 um that every step keeps leaves the middle row 0.037 mV over the average of
       the rows.
     - -0.037 mV
   * - Sum
     -
     - -0.083 mV

The estimate and the bench agree in sign and both stay under the limit. The bench figure is an
eighteenth of the estimate, because the extraction spreads the current of the wide buses and bars
over more than the one-dimensional paths of the estimate. Without the reduced coverage, the first term
becomes +0.157 mV, and the planted fault ``tests/faults/replica_full_contacts.patch`` reads
0.140 mV at ff_cold, which fails the row.

Extraction
~~~~~~~~~~

Magic extracts one device a finger, over 1000 in all. ``make layout`` therefore also runs
``layout/extract_switch.tcl``, which extracts the cell hierarchy by hierarchy, and ``elmas.merge``,
which merges the fingers of each row into one device of 50 fingers, keeps the replica and each
dummy apart and sums the wiring capacitance onto the switch's nets. The rows are merged one by one,
because the kit draws its fixed width and length error once for every instance. signoff holds the
merged netlist against the schematic and against Magic's own capacitance, and the guard's benches in
``signoff/elmas.toml`` simulate it. The switch's own configuration simulates signoff's extraction
with wire resistance instead, which the Kelvin row needs.
