# Conversion control counted two edges per clock

The first whole-circuit run released rst_int after two clock cycles of WAKE instead of four.

## Cause

The adc_bridge that brings clk into the Icarus model had `in_low=0.5` and `in_high=0.7`. Between the two thresholds
the bridge outputs an unknown level, so Verilog saw 0 to x and then x to 1 on every rising clock, and both count as
posedge. Every register in ct_control advanced twice per cycle.

## Fix

The bridge has a single threshold (`in_low = in_high = 0.6` V), so every input changes 0 to 1 or 1 to 0 with no
unknown in between. The logic-only deck then showed en at 15 us and rst_int falling at 55 us, four cycles later.
