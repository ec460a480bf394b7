Trim on the test floor
======================

Each die is trimmed once on the tester, at 27 C and 1.2 V. The guard compares the replica current
in R_sense with a tap of an rppd ladder that carries the reference current, so the ratio
V(VSENSE) / V(IREF) does not depend on the sheet resistance. You read both pins with the die in
ON at TRIM = 15 and a known switch current I_sw near 40 mA, and the trim tool computes the code
that puts the rising trip point at 40 mA:

    code = round(43 × V(VSENSE) × (40 mA / I_sw) / (1.016 × V(IREF)) − 28)

The factor 1.016 removes the comparator's nominal rising hysteresis. The factor 40 mA / I_sw
corrects a switch current that is a little off 40 mA, for example because of the core's own
current.

The trim removes the rppd ratio and the offset, but not the reference current. The threshold is
1000 × I_ref × R_tap / R_sense, so after trim it is 40 mA × I_ref(in use) / I_ref(at trim) and
follows IREF one to one. A tester current 1% high leaves every die it trims with a threshold 1%
low in use.

Procedure
---------

1. Power the die at 1.2 V with the 10 MHz clock and 10 uA into IREF, and set TRIM[3:0] to 15.
2. Release RST_N and wait at least 140 clocks (14 us). The guard needs 135 clocks to reach ON.
   A reading taken earlier, in RAMP, asks for a code near −10 and fails.
3. Force the load so that the switch carries 40 mA in all, the core's own current included. The
   switch current is the VIN current less the guard's quiescent current.
4. Average V(VSENSE) and V(IREF) over one 64-clock frame (6.4 us) with a meter of at least
   10 Mohm, and note whether TRIP rose. V(IREF) is read on a 30 kohm node and V(VSENSE) on
   6 kohm, so a 1 Mohm meter would trim the die one code high.
5. Note the VIN current or the switch current during the reading.
6. Run the trim tool on the readings and write the code it prints to TRIM[3:0].

Enter the current that the switch really carried, because V(VSENSE) follows the whole switch
current. If the tester forces 40 mA, the core draws 3 mA on top and you enter 40 mA, a nominal
die gets code 11 instead of 8.

Reference check
---------------

V(IREF) is the tester's 10 uA times the ladder of 43 rppd units. Because the current does not
follow rppd, V(IREF) moves with the sheet resistance alone. At 27 C the kit's rppd corners put a unit
at 646.4 ohm (res_bcs, 234 ohm/sq) and 782.3 ohm (res_wcs, 286 ohm/sq). That is 9.5% either side
of the typical 714.3 ohm, not 10%, because the unit's two heads add about 35 ohm that do not
follow the sheet.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - rppd corner
     - Unit (ohm)
     - Ladder (kohm)
     - V(IREF) at 10 uA (V)
   * - res_bcs
     - 646.4
     - 27.80
     - 0.2780, or 0.2772 through 10 Mohm
   * - res_typ
     - 714.3
     - 30.71
     - 0.3071
   * - res_wcs
     - 782.3
     - 33.64
     - 0.3364

The tool accepts V(IREF) from 0.2749 V to 0.3391 V. The low end allows for the 10 Mohm meter,
which reads the ladder top 0.28% low. The kit's mismatch model lifts the 43-unit ladder by about
0.4% on average with a sigma of about 0.08%, so both ends are widened by 0.8%, and then rounded
outward to 0.1 mV, the resolution of the readings. A reading outside this window means a wrong
reference current or a broken ladder, and the die gets no code. A half or double IREF reads
0.15 V or 0.61 V. Within the window an IREF error can't be told from the sheet resistance, and
the accuracy of the tester's own current is what remains.

Running the tool
----------------

The tool trims every die of a CSV file, or one die given on the command line::

    python3 -m elmas.trim readings.csv --out codes.csv
    python3 -m elmas.trim --die W10 --vsense 0.2613 --viref 0.3071 --ivin-ma 40.09 --tripped no

It prints a line for each die as it goes, with the code or the reason the die failed, and then a
count. A die that fails gets no code, and the other dies are still trimmed.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Option
     - Meaning
   * - ``FILE``
     - CSV file of readings, one die a line
   * - ``--out FILE``
     - Also write every die's result to a CSV file
   * - ``--die ID``
     - Die id of a single die (default ``die``)
   * - ``--vsense VOLTS``
     - V(VSENSE) of a single die, in V
   * - ``--viref VOLTS``
     - V(IREF) of a single die, in V
   * - ``--isw-ma MA``
     - Switch current of a single die, in mA
   * - ``--ivin-ma MA``
     - VIN current of a single die, in mA, instead of ``--isw-ma``
   * - ``--tripped FLAG``
     - Whether TRIP rose during the reading (``1``, ``yes``, ``true`` or ``0``, ``no``,
       ``false``)

Input file
----------

The first line is the header. Column names are not case-sensitive and can come in any order.
Other columns (wafer position, for example) are ignored, and blank lines are skipped. Give
exactly one of ``isw_ma`` and ``ivin_ma``.

.. list-table::
   :header-rows: 1
   :widths: 15 10 75

   * - Column
     - Unit
     - Content
   * - ``die``
     -
     - Die id, unique in the file
   * - ``vsense_v``
     - V
     - V(VSENSE) averaged over one frame
   * - ``viref_v``
     - V
     - V(IREF) averaged over one frame
   * - ``isw_ma``
     - mA
     - Switch current, the core's own current included
   * - ``ivin_ma``
     - mA
     - VIN current, from which the tool computes the switch current as
       (I_VIN − 52.8 uA) / 1.001
   * - ``tripped``
     -
     - ``1``, ``yes`` or ``true`` if TRIP rose during the reading, ``0``, ``no`` or ``false`` if
       not

Every reading must be a plain number with a decimal point (``0.2613`` or ``2.613e-1``), without
a unit and without a decimal comma. The 52.8 uA taken off the VIN current is the guard's
quiescent current at tt, analog blocks and logic together. An error of 10 uA in it moves the code
by less than 0.01 of a step.

Output
------

With ``--out`` the tool writes one line for every die of the input, in the same order.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Column
     - Content
   * - ``die``
     - Die id, or ``line N`` for a line without one
   * - ``code``
     - Trim code 0 to 15, empty if the die failed
   * - ``threshold_ma``
     - Nominal threshold of the code in mA, empty if the die failed
   * - ``error``
     - Reason the die failed, empty if it got a code

The number in parentheses on the printed line is the unrounded code. Note that ``threshold_ma``
belongs to the code and not to the die. The trim places the die's own rising trip point at
40 mA whatever its code.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Exit status
     - Meaning
   * - 0
     - Every die got a code
   * - 1
     - At least one die failed
   * - 2
     - The input can't be used (missing or empty file, missing column, both current columns,
       missing options) or the output file can't be written. No die is trimmed.

Example
-------

The file ``tests/cases/trim_example.csv`` holds nine dies whose readings were computed from the
ladder arithmetic, not measured or simulated. W01 to W05 are nominal dies that need codes 0 to
15, W06 and W07 have the rppd unit at its res_bcs and res_wcs values, and W08 and W09 carry 1 mA
and 3 mA of core current on top of 40 mA::

    die,vsense_v,viref_v,isw_ma,tripped
    W01,0.2613,0.3071,40.00,0
    ...
    W09,0.2809,0.3071,43.00,0

Running ``python3 -m elmas.trim tests/cases/trim_example.csv --out build/trim_results.csv``
printed::

    trimming 9 dies from tests/cases/trim_example.csv
    W01: code 8 (8.01 unrounded), nominal threshold 40.00 mA
    W02: code 0 (0.00 unrounded), nominal threshold 31.11 mA
    W03: code 3 (3.01 unrounded), nominal threshold 34.44 mA
    W04: code 12 (12.01 unrounded), nominal threshold 44.44 mA
    W05: code 15 (15.01 unrounded), nominal threshold 47.78 mA
    W06: code 8 (7.99 unrounded), nominal threshold 40.00 mA
    W07: code 8 (7.99 unrounded), nominal threshold 40.00 mA
    W08: code 8 (8.01 unrounded), nominal threshold 40.00 mA
    W09: code 8 (8.01 unrounded), nominal threshold 40.00 mA
    results written to build/trim_results.csv
    9 dies: 9 trimmed, 0 failed

and wrote ``build/trim_results.csv``, which begins::

    die,code,threshold_ma,error
    W01,8,40.00,
    W02,0,31.11,

The single-die run of W10 under Running the tool printed::

    trimming one die from the command line
    W10: code 8 (8.01 unrounded), nominal threshold 40.00 mA
    1 die: 1 trimmed, 0 failed

With V(VSENSE) and V(IREF) swapped, the same run
``python3 -m elmas.trim --die W10 --vsense 0.3071 --viref 0.2613 --ivin-ma 40.09 --tripped no``
printed the following and ended with exit status 1::

    trimming one die from the command line
    W10: error: V(IREF) reads 0.2613 V, outside the 0.2749 V to 0.3391 V that 10 uA gives across the ladder at any rppd corner: check the reference current and the ladder
    1 die: 0 trimmed, 1 failed

Errors
------

A die that fails is printed as ``ID: error:`` followed by every reason found in its readings.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Message
     - Meaning
   * - ``no V(VSENSE) reading``
     - The field is empty or the line is short. The same holds for V(IREF), the currents and
       TRIP.
   * - ``V(IREF) reading '1.2.3' is not a number``
     - The field holds text, a unit, a decimal comma, ``nan`` or ``inf``.
   * - ``V(IREF) reads 0.1536 V, outside the 0.2749 V to 0.3391 V ...``
     - The reference current is wrong, the ladder is broken, the pin is open or shorted, or the
       meter is on the wrong pin (see Reference check).
   * - ``V(VSENSE) reads 0.0000 V, outside 0.05 V to 0.80 V``
     - The pin is open or shorted, or the meter is on the wrong pin.
   * - ``switch current 20 mA is outside 30 mA to 50 mA``
     - The forced load or the current reading is wrong, or the current was entered in A rather
       than mA.
   * - ``TRIP reading 'maybe' is not 1, 0, yes, no, true or false``
     - The TRIP field can't be read as a flag.
   * - ``TRIP rose at 40 mA with code 15``
     - The untrimmed threshold of the die is more than 16% low. The die is rejected.
   * - ``V(VSENSE) / V(IREF) scaled to 40 mA = ... asks for code ...``
     - The code falls outside 0 to 15. Either the die is outside the trim range, or the pins
       were swapped, or the reading was taken before ON.
   * - ``line 14 has 6 fields but the header has 5 (check for a decimal comma)``
     - An extra separator shifts the fields of the line, so none of them is used.
   * - ``no die id``
     - The line has readings but no die id.
   * - ``die id W01 appears on lines 2, 9``
     - Two lines name the same die, so neither gets a code.

When the input can't be used at all, the tool prints ``trim failed:`` and the reason on the
standard error and ends with exit status 2. The reasons are a file that can't be read, an empty
file, a header without dies, a missing column, a column given twice, or both ``isw_ma`` and
``ivin_ma``.

Codes
-----

Code k gives a nominal threshold of 10 mA × (28 + k) / 9. The comparator's rising hysteresis
puts the nominal rising trip point 1.6% above it.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Code
     - Nominal threshold (mA)
     - Nominal rising trip point (mA)
   * - 0
     - 31.11
     - 31.61
   * - 1
     - 32.22
     - 32.74
   * - 2
     - 33.33
     - 33.87
   * - 3
     - 34.44
     - 35.00
   * - 4
     - 35.56
     - 36.12
   * - 5
     - 36.67
     - 37.25
   * - 6
     - 37.78
     - 38.38
   * - 7
     - 38.89
     - 39.51
   * - 8
     - 40.00
     - 40.64
   * - 9
     - 41.11
     - 41.77
   * - 10
     - 42.22
     - 42.90
   * - 11
     - 43.33
     - 44.03
   * - 12
     - 44.44
     - 45.16
   * - 13
     - 45.56
     - 46.28
   * - 14
     - 46.67
     - 47.41
   * - 15
     - 47.78
     - 48.54
