Sense amplifier layout shorts on Metal4
=======================================

The first layout of the sense amplifier passed Magic's DRC and still failed LVS, because the
tail, the mirror gate (CA) and one mirror drain (SB) were shorted to VSS. Each source and drain
leaves its row on a Metal4 line to a rail in the channel beside the row, and rows above and below
a channel send their lines into it from both sides. Where two such lines of different nets met at
nearly the same x, they touched and merged into one shape, which no spacing rule reports. The
mirror row and the input-pair row had the same pitch and width, so all eight tail lines landed on
the eight VSS lines of the mirror sources.

The layout script now records every Metal4 line with its net and refuses to write the GDS when two
lines of different nets come closer than the Metal4 spacing. The mirror row is offset by half a
pitch, and the escapes of the dummies, the mirror gate and the nulling gate moved to free columns.
The kit's generator also puts Metal2 on a 0.13 um gate's contact 0.1 um from the drain strips, so
the short switches are drawn without the gate via and their gate is lifted on Metal1 first.
