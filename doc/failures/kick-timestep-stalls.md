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

## Status

Open. The negative swing of the diode nodes at the start of the kick stays, with the old amplifier as with
the new, and stalls of this kind hang on the step sequence, so they come and go with any change to the core.
A fix belongs in the core or in the kick's strength: a path that keeps the diodes out of zero current while
pg falls through the PMOS threshold, or a kick that brings pg down slowly enough for the channel charge to be
supplied. Neither was tried here.
