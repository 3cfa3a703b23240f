# Drawn core with the DEM mirror misses the startup row at slow

With the mirror's six pairs and the twelve DEM switches drawn, `signoff sim signoff/cold_trim.toml startup
dvbe --corner tt,slow,fast --samples 0 -j 2 --out /work/runs/core_benches` (started 2026-12-20 17:53 UTC) put
Iptat 20 us after enable at +1.35 % of its final value at slow, against the row's ±1 %. The same bench with
`--schematic` (17:53 UTC, /work/runs/core_benches_sch) reads +0.03 % there, and the earlier drawn core
without DEM read +0.92 % in run D. tt and fast read +0.007 % and -0.018 % on the drawn core.

## Cause

At slow the current overshoots when the kick is released (about 2.3 us after enable) and then settles slowly,
while the amplifier's y and gn nodes are still moving by tens of millivolts. On the extracted core it falls
to 18 % below its final value 7.5 us after enable, recovers over about 10 us, crosses its final value at 17 us
and peaks at +1.36 % at 20.2 us, right where the row samples it. It stays off by more than 0.05 % until 36 us.
On the schematic core the undershoot is 2.0 % (11 us after enable) and the 20 us sample falls near a zero
crossing.

The depth of that undershoot follows the wiring capacitance. Rerunning the slow deck of that run by hand
with every extracted capacitor deleted gives -0.04 % (1.8 % undershoot). Deleting only the 115 capacitors on
p0 to p5, i1 and i5 (160 fF, the mirror's drain wiring, against about 60 fF on i1 and i5 before DEM) gives
+0.77 %, with a 9.4 % undershoot. The row's margin at slow therefore rests on where a slow recovery crosses
20 us, and the DEM wiring moved it past the limit.

## Next

The layout stays as drawn. The pair rails come with the script's style of one rail per net beside a column,
and even without their capacitance the row would read +0.77 %, short of the second phase's ±0.5 % target.
The start-up redesign (threshold tracking Iptat, R18) must be judged on this drawn core, because the
schematic hides the undershoot.
