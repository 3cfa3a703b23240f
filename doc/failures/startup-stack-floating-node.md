# Start-up stack node at 11 V during the supply ramp

The supply bench at the crossing ff_wcs_m40c_3v6 (ff MOS, res, cap and hbt at wcs, -40 C, 3.6 V) stops with
'timestep too small' at 0.45 us, during the 2 us supply ramp, naming xcore.xqa1. That instance is a
bystander.

## Cause

A scratch run of the same deck, stopped at 0.447 us with every node saved, shows xstart.s4 at 11.2 V while
avdd is at 0.8 V. s4 is an inner node of the start-up block's threshold sink, a stack of five long NMOS whose
gates are at avdd. While the supply ramps, every device of the stack is far below threshold, the inner nodes
have almost no conductance to anything, and Newton's iterates carry one of them far outside the rails. The
same stack with ten devices stalled chop_offset's start-up at tt and ss, -40 C (doc/failures/startup-threshold-margin.md).

## Status

Open. One device of w=0.3u l=600u in place of the stack has no inner node, and the same supply run then
went past 40 us (scratch copy, 2026-12-20). It also slowed the sense node, and the startup row at slow moved
from -0.01 % to 1.04 %, past its 1 % limit, so it was not taken. A 5 us supply ramp also passes this point.
The bench keeps its 2 us ramp, and the crossing is on the pending list.
