# Conversion stalled in the supply ramp at tt, -40 C

With the start-up of finding R18, the whole-circuit conversion at tt and -40 C stopped with 'timestep too
small' at 0.36 us, naming the diode xcore.x99 (a QB unit), in `signoff run signoff/cold_trim.toml` of
2026-12-20 20:06 UTC. avdd was at 0.59 V and dvdd at 0.22 V, so no level shifter had yet switched, en_h and
en_hb were both near 0 V and every block was off, the diodes at zero current. The last accepted point had no
node outside the rails.

The stall hangs on the exact sequence of steps, not on one node. A 1 GOhm resistor from any one of the
start-up's nodes (sense, kick, bias, dk, deg) to vss removed it, as did supply ramps of 0.5, 1, 1.5 or 3 us in
place of 2 us, or a stop time of 3 us in place of 2620 us. With the earlier start-up the same deck ran. The
other four conversions of that run, and the supply bench at the three locked corners and all twelve
crossings, ran to the end.

## Fix

benches/conversion.py runs a conversion that stalls before the end of the 2 us ramp once more with a 1 us
ramp, and prints ramp_reruns, so a rerun is always visible. A stall after the ramp, any other ngspice failure,
or a second stall fails the bench. At tt and -40 C the rerun read -0.022 C (diff_c +0.035 C).

## With every start-up node driven

The start-up's bias now takes its gate from avdd and a weak sink holds kick low, so no start-up node floats in
the ramp (doc/failures/startup-ramp-undriven-nodes.md). In run L (`.ci/run` on a clean clone of commit f4c1fa8,
2026-12-21 from 10:14 UTC) the conversion at slow, -40 C still stopped in the 2 us ramp, at 1.36 us with avdd
near 2.0 V, after six singular-matrix warnings at an inner node of a trim-ladder rppd (xdut.xtrim.xr5) and then
'timestep too small' at a core npn13G2 (xdut.xcore.x100). The rerun with the 1 us ramp ran to the end
(ramp_reruns = 1, error_c -0.866 C). The other four conversions and the supply bench at the locked corners and
at nine crossings ran without a rerun. So driving the start-up's nodes was not enough, and the stall remains
one of step sequence with every block off (pending row conversion_ramp_stall).
