# Power-good divider switch and the whole-circuit stop

## Failure

The power-good cell draws about 1 uA through its divider, so with vdd up and
vddd at 0 the review row pg_idd_vddd_off read 1.007 uA at ff_hot against the
1 uA power-down budget. A PMOS (1 um by 0.5 um) between vdd and the divider,
gated by vddd_low, opens the divider while vddd is low, when force is high
anyway. On the block bench (supply_order_blocks) it gave 2.8 pA at tt, 0.05 pA
at ss_cold and 0.34 nA at ff_hot, and every other pg_* row stayed met at the
three corners, with the vdd trip moved from 2.6195 to 2.6235 V at ff_hot.

With it, the whole-circuit response run at tt stopped at 17.005 us, the bias
enable edge, with "timestep too small" on the bias level shifter's latch. Two
runs that differed only elsewhere stopped at the same instant on the bias
mirror and on clk. The same power-good cell entered as a schematic without the
switch, whose netlist holds the same devices as the generated one in another
order, stopped there too, while the generated cell ran on.

## Cause

The MOS models stop on the fast edges inside the level shifters and the clock
generator (doc/notes/level-shifter-wire-load.md). Whether a run meets such a
step depends on where the edges fall on the time grid, so a change that moves
the power-on reset by a few nanoseconds, or only reorders the netlist, can
turn a clean run into a stop.

## Fix

The switch was not kept. The divider is now 9.98 MOhm of rhigh, with which
power-good and one level shifter draw 0.83 uA at ff_hot with vddd at 0, and
the cell is entered as a schematic with wires
(doc/notes/power-good-release-corners.md). The stops at the bias enable are
still open there.
