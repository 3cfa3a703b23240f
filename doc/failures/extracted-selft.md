# Extracted core stalled in its diodes' thermal nodes

The schematic of ptat_core turns self-heating off on its eight npn13G2 units (selft=0), because the kit's
thermal node stalls at zero current during start-up. Magic's netlist of the drawn core writes each npn13G2
with its emitter count only, so selft fell back to the model's default of 1. With the amplifier of commit
fe7238e (long mirror load, 3.0 pF Miller capacitor), 59 of the 90 chop_offset runs of
`signoff run signoff/ptat_core.toml -j 2` stopped with 'Timestep too small' about 0.5 us after en rose,
each naming a diode unit (xcore.x94, xcore.x71, xcore.x91). The same layout with the earlier amplifier
had converted in all 90 runs, so the margin was already thin.

## Fix

`make layout` writes build/ptat_core.spice, which is Magic's netlist (from `signoff extract` with the
configuration's own extraction switched off) with selft=0 added to every npn13G2, as in the schematic. The
configuration names that file as the core's `extracted`, and signoff checks it against the schematic and
against Magic's capacitance before each run. The models configuration will need the same file once it
simulates the drawn core.
