# Timestep stalls at the end of the kick

With XCC at 2.4 pF, `signoff run signoff/ptat_core.toml -j 2` (2026-12-21, 08:37 to 08:59 UTC) passed DRC and
LVS but gave no chop_offset figure for slow samples 8, 10, 14, 19, 27 and 30 out of 90 runs. Each stopped
with 'timestep too small' at 3.61 to 3.67 us, about 1.6 us after en, naming a QB diode of the extracted core,
and always in the state chop = 1, swap = 0. The other three states of the same samples ran.

## Cause

A scratch copy of sample 8, state 10 alone and every node saved, shows the stall at the end of the kick, with
sense rising through 1.5 V and kick falling. Earlier in the same transient, between 2.1 and 2.4 us, the 5I
node, db and vbe_conv's vbe are pulled to -0.5 V, where the diodes' substrate junctions clamp them. pg is then
falling through the PMOS threshold, and the channels of the Iptat units that form draw their charge from the
drains, whose diodes still carry no current. The same excursion, to -0.53 V, appears with the amplifier of
the DEM landing on the schematic core, so it is not new. Which sample stalls hangs on the exact step
sequence: sample 8 ran to the end with XCD at 0.15 or 0.30 pF, with XNB's gate back on en, or without XNK,
and in each of these the excursion was the same.

## The same stall in the startup bench

With XCC at 2.8 pF, the chop_offset run above gives a figure in all 90 runs (SIGNOFF PASS, doc/layout.md).
The startup bench with five mismatch samples at ss_105c_3v0 on the schematics (`make startup-mismatch`,
2026-12-21 09:45 UTC) then stopped in sample 5 with 'timestep too small' at 2.93 us, about 1.9 us after en,
naming the QA diode xcore.xqa1. Samples 1 to 4 read -0.34, -0.10, -0.06 and -0.18 %. We did not trace that
sample further.

## Release of the kick

Every stall of this kind seen since, in the dvbe, startup and chop_offset benches, struck as the kick fell,
with sense through about 1.5 V. In the dvbe bench at slow it stopped 3 of 100 mismatch samples of the circuit
before XDA and XDB, and 5 of 100 with the clamps and the kick of twice the current
(doc/failures/startup-first-enable-after-power-up.md). The kick then fell from 90 to 10 % in about 40 ns.
XCK, 0.25 pF on kick, stretches that to about 130 ns at slow, and with it the same 100 samples ran to the end,
as did 100 samples of the startup bench at slow and 30 at ss_105c_3v0 (2026-12-21, 23:17 to 23:50 UTC,
`signoff sim` with `--samples 100` and `--samples 30`, with the circuit of commit 34aee4a), and the 90 sampled
runs each of dvbe and chop_offset in run R (`.ci/run` on a clean clone of 3882d37, 2026-12-22).

The diode nodes still swing to about -0.55 V as pg falls through the PMOS threshold. The swing stays with pg
falling at about 0.5 V/us, without the lift of y, so it is not a matter of the kick's speed. It is likely the
channel charge of the long 6/66 units, which at that current cannot form from the source alone. We did not
trace it further.

## Status

Closed for the stalls seen, which no run since XCK has shown. The negative swing of the diode nodes at the start
of the kick stays.
