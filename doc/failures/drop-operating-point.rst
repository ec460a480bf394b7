Drop bench operating point
==========================

The drop bench set VCORE to VIN with .ic and solved the operating point of the switch, driver and
sense loop at full supply. At ss_cold gmin stepping and source stepping both failed, and ngspice
fell back to its transient operating point, which the log notes but no figure shows. A start
with uic stalled at ss_hot. The bench now feeds VIN from the bench supply, which starts at zero,
so the operating point is the unpowered circuit and converges at once at every corner. The
supply then ramps over 100 ns with the switch driven fully on, and the drop is read from 2 us to
3 us as before (8.12 mV at tt and 11.84 mV at ss_hot, schematic, against 8.10 mV and 11.81 mV
before).
