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

## Fix

The threshold stack is gone. The new start-up (spice/startup.spice) sinks its threshold through one NMOS with
an rppd resistor under its source, and every node of the block now has either a diode-connected device, a
resistor, or junctions to both rails on it. The block's bias current comes from an NMOS whose gate is en, so
nothing in the block conducts while en is low and avdd ramps.

A first version took that current from a PMOS with its gate on enb. Its large gate dragged the reference node
to -0.7 V at tt and to -2.1 V at ff_wcs_m40c_3v6 when enb fell, and a small PMOS switch in series instead left
a node between two PMOS devices that went to -23 V in the ramp (scratch copies of the supply bench,
2026-12-20). With the NMOS on en, the block's nodes stayed between -0.38 and +3.60 V through the ramp and the
wake at ff_wcs_m40c_3v6 (a scratch copy of that supply run, 0 to 25 us, every start-up node saved).

The supply bench now runs to the end at all twelve crossings, ff_wcs_m40c_3v6 included, with the committed
2 us ramp (doc/crossed_corners.md).
