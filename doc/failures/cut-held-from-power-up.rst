Cut flop held from power-up into the first RAMP
===============================================

The first version of the asynchronous cut cleared the cut flop only in RESET and OFF, and TRIP
showed the cut flop from the release of RST_N on. The comparator's output goes high while the
bias and the sense node come up with VIN (the benches do not save TRIP_RAW, so its length was not
read). In every whole-guard bench at tt this gave a 100 ns pulse on TRIP from 0.35 us, the release,
to the next clock edge in RESET, and in the load_steps bench at 1.08 V the comparator's output was
still high at that edge. The cut flop then stayed set through ZERO,
the first RAMP began with the switch cut and went to OFF at once, and the guard came up 10 us late
with one trip counted. The load_steps bench printed load_steps.trips = 1 (one TRIP rise, no cut of
SW_ON, because SW_ON never rose in that RAMP), which missed the no_false_trip row at tt.

In RESET and ZERO the switch is off and the sense amplifier is zeroing, so the comparator's
output means nothing there. The clock now clears the cut flop in every state but RAMP and ON, the
synchroniser samples the cut only while SW_ON is commanded, and TRIP shows the cut only then. A
TRIP_RAW pulse in RESET or ZERO therefore changes no output, while one that is still high when
RAMP begins holds the switch cut and reaches OFF at the third clock. The sequencer bench now pulses
TRIP_RAW in ZERO with the clock stopped and requires TRIP to stay low and RAMP to follow uncut,
and checks TRIP low at every TRIP_RAW rise in ZERO. After the change the load_steps bench at tt
printed 0 trips at 1.08 V and at 1.32 V, and TRIP no longer pulses at power-up.
