Sequencer flow
==============

The sequencer (``rtl/elmas_sequencer.sv``) is taken through the kit's stock OpenROAD flow (the
OpenROAD flow scripts in ``$FLOW_HOME``, ``/opt/orfs/flow`` by default, platform ihp-sg13g2) by
``flow/run.sh``. ``make`` runs it as part of the build and writes every result into
``build/flow/``. Yosys reads the SystemVerilog through its slang front end, and OpenROAD places,
builds the clock tree and routes on one thread. The script then simulates the routed netlist for
its switching activity and writes the timing and power reports that the flow bench and the
quiescent bench read.

A run starts from an empty ``build/flow/``, because the stock flow does not notice a changed
setting, and ``make`` runs it again only when the RTL or a file in ``flow/`` changes. The script
gives the flow a home folder inside ``build/flow/``, so it runs with an empty or missing HOME.

Settings
--------

The design's settings are in ``flow/config.mk`` and its constraints in ``flow/constraint.sdc``.
Everything not listed is the platform's default.

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
     - Reason
   * - CORNERS
     - slow fast
     - The flow repairs setup and hold at both Liberty corners (1.08 V at 125 C and 1.32 V at
       -40 C), not only at the first.
   * - HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN
     - 0.1 ns
     - Repair leaves some slack at both corners.
   * - CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE
     - 8, 100 um
     - The kit's Liberty limits every fanout to 8, the clock tree's included.
   * - MAKE_TRACKS
     - ``flow/make_tracks.tcl``
     - Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, on the cells' grid.
   * - FASTROUTE_TCL
     - ``flow/fastroute.tcl``
     - Layer adjustment of 0.3 with the new tracks.
   * - FILL_CELLS
     - sg13g2_fill_1, sg13g2_fill_2
     - The fill is placed after detailed routing, so the platform's decap cells are left out.
   * - CORE_UTILIZATION, PLACE_DENSITY
     - 30%, 0.6
     - A small block with room for the repair buffers.

The clock is 100 ns (10 MHz) with 0.5 ns of setup uncertainty. The inputs and outputs get 20 ns,
a fifth of the period, on the clock, the inputs are driven by sg13g2_buf_1 and the outputs load
20 fF. Every delay is derated by 5% (``set_timing_derate -early 0.95`` and ``-late 1.05``), which
the flow carries into each stage's SDC. Note that the uncertainty is given for setup only. With
0.5 ns on hold as well, the clock tree step inserted 65 hold buffers on 22 endpoints of the
synchronisers and counters.

Reports
-------

After the flow, ``flow/report.tcl`` loads ``6_final.odb`` with the flow's extracted parasitics
(``6_final.spef``), reads the SDC again with propagated clocks, and writes the reports below into
``build/flow/``.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``timing.rpt``
     - Worst setup (max) and hold (min) slack in ns at the slow and fast corners, derated
   * - ``paths_slow.rpt``, ``paths_fast.rpt``
     - The worst paths of each group at each corner
   * - ``route.json``, ``finish.json``
     - The flow's metrics after detailed routing and at the end
   * - ``power.rpt``
     - Power at the typical corner (1.2 V, 25 C) with the activity of ON
   * - ``activity.rpt``
     - How many pins the activity file annotated, and which were left out

The flow bench (``python3 -m benches.flow``) prints ``violations``, the sum of the routing DRC
errors, the nets that still break the antenna rule and the slew, load and fanout violations. It
also prints ``slack_slow_ns`` and ``slack_fast_ns``, the worse of setup and hold slack at each
corner. The quiescent bench divides the total power by 1.2 V and adds it to the analog blocks'
current from its transient.

Switching activity
------------------

The power is reported with the activity of ON, the state in which the quiescent bench measures
the analog blocks. ``flow/activity.sv`` runs the routed netlist in Icarus with the kit's cell
models: the reset is released with TRIM at 8 and TRIP_RAW low, and after 200 clocks in ON four
whole zeroing frames (25.6 us) are written to a VCD, which ``read_vcd`` annotates on every pin. In
ON the inputs stay still, the frame counter counts, PHI_AZ and PHI_AMP toggle twice in a frame and
the clock reaches every register on every cycle. The cell models have no delays, so glitches are
not counted.

Results
-------

The run of ``flow/run.sh`` at commit ebfdfbc gave the figures below. It took 92 s of wall time
and 97 CPU-seconds.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells (without fill)
     - 143, of which 24 registers, 5 clock buffers and 16 repair buffers
   * - Routing DRC errors, antenna nets, slew, load and fanout violations
     - 0
   * - Worst setup slack, slow and fast
     - 59.40 ns and 59.46 ns (TRIM to CODE)
   * - Worst hold slack, slow and fast
     - 0.292 ns and 0.123 ns (the reset synchroniser)
   * - Power in ON at 1.2 V
     - 18.6 uW (sequential 14.7 uW, clock tree 3.6 uW, logic 0.3 uW, leakage 0.03 uW)
   * - Logic current
     - 15.5 uA

The OpenROAD release here adds a pin's internal-power group that has no ``when`` condition at its
full weight beside the pin's state-dependent groups, as its power debug output shows. In the kit's
registers that counts the clock pin's energy about twice. Those groups make up 7.6 uW of the
18.6 uW, so the logic would draw about 9.2 uA without them. The report's figure is kept, which
puts the logic's share on the high side.

What is not run
---------------

The platform's KLayout deck (``make drc`` of the flow) is not part of the flow's finish step and
is not run by the script. Run once on this layout, it reported 15 items, every one a density or
fill-coverage rule (AFil, GFil, and the density rules of Metal1 to TopMetal2), which are judged on
the whole chip with its fill. LVS of the routed block is not run, because the flow's ``make lvs``
fails as installed.
