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

## Fix

Two changes brought it back. The new start-up (threshold of a weak-inversion pair over rppd, resistor-set kick)
read +0.56 % at slow on this drawn core (`signoff sim signoff/cold_trim.toml startup --corner tt,slow,fast`,
2026-12-20 19:59 UTC), where it read +0.15 % on the drawn core without DEM. With the 115 capacitors of p0 to
p5, i1 and i5 deleted by hand it read +0.03 %, and with only their 76 fF to vss and avdd deleted +0.15 %, so
the extra drain capacitance is what moves the hand-over.

The amplifier's lift of y at power-up was sized with XCD (never emptied) on the schematic. Scaling it on the
extracted netlist gave +0.44, +0.34, +0.26 and +0.19 % at slow for 81, 64, 49 and 36 um2 against +0.56 % for
100 um2, with tt and fast moving the other way (-0.05 and -0.14 % at 49 um2). XCD is now 10 by 5 um
(0.075 pF). A square of 7 um could not be drawn by the script, whose two plate tabs then overlap, so the
width stays at 10 um and the length is halved. On the drawn core the startup row reads -0.045, +0.260 and
-0.135 % at tt, slow and fast, and the PTAT loop's phase margin is 58.3, 61.7 and 54.4 degrees there
(`signoff sim signoff/cold_trim.toml startup stability_ptat --corner tt,slow,fast --samples 0`, 2026-12-20
20:05 UTC). With five mismatch samples at each corner (`make startup-mismatch`, 20:04 UTC) the row spans
-0.17 to -0.01 % at tt, +0.05 to +0.22 % at slow and -0.62 to +0.22 % at fast, against -0.54 to +0.37 % at
fast and +0.35 to +0.52 % at slow with the 0.15 pF lift.
