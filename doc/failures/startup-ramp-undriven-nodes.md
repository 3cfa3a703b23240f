# Start-up nodes without a driver during the supply ramp

While avdd ramps, the level shifters' outputs en_h and en_hb are both low (finding R31). The start-up block
then had no driver on sense or kick: XCS and XN7 (gates on enb) were off, XNB (gate on en) was off, so the
threshold sink XNS had no bias, and XP1's source was en itself. The whole-circuit conversion at tt, -40 C
stalled in that ramp and passed only through the bench's rerun with a faster ramp
(doc/failures/conversion-ramp-stall.md).

## Cause

With en = enb = 0 and pg at avdd (the core's clamp holds it there while en is low), an operating point of the
block alone puts sense and kick on the leakage of off devices. A 10 pA test current into each node, one at a
time, moved sense by 3 to 7 mV and kick by 0.7 to 1.2 mV at the running supply, which is 100 to 700 GOhm. sense
rested at 0.45 V at tt, 3.3 V, set by nothing but junction leakage. At avdd = 1 V some of these operating
points needed ngspice's transient solver.

## Fix

XNB's gate is on avdd in place of en, so Ib, and with it the threshold sink, exist whenever avdd does. The sink
holds sense low in the ramp as it does in the zero-current state. A weak sink XNK on kick, mirrored from the bias
node at about a tenth of Ib, holds kick low while en and enb are both low. XCS and XN7 stay, so en_hb alone still
clears both nodes. In normal operation en is at avdd, so XNB's gate sees the same voltage as before, and the
threshold is unchanged (the startup bench's threshold margin agrees with the earlier crossed-corner table to its
three digits at every crossing and locked corner).

The same operating point with the new block, at tt, slow and fast, with avdd at 1 V, 2 V and the corner's supply,
and with en and enb in all four combinations (both low, both high, either one high), converged by the direct
Newton iteration in every case, with gmin and source stepping turned off (scratch decks of the block alone,
not part of the project, 2026-12-21 08:33 UTC). At the running supply and en = enb =
0, the 10 pA test gives sense about 1 MOhm, kick 3.5 to 7.8 MOhm and bias about 0.8 to 0.9 MOhm; deg and dk sit
on their rppd resistors (0.8 to 1 MOhm and about 0.15 MOhm). Below about 1 V every device is below threshold
and the nodes are weakly held in the old and new block alike.

The cost is Ib in power-down: 45 nA at tt and about 60 nA at fast in the block alone. The supply bench on the
drawn core reads 0.093 uA powered down at tt and 0.130 uA at fast, against 0.070 uA at fast before (limit
1 uA). The conversion at tt, 27 C ran through its 2 us ramp without a rerun (ramp_reruns 0, doc/crossed_corners.md).
The conversion at tt, -40 C, where the stall of doc/failures/conversion-ramp-stall.md was met, was not run.
