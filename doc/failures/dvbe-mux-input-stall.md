# dvbe stalled at fast with the VBE input of the mux tied to da

The dvbe deck holds the PTAT core and the test mux, but no Q3, so the mux's new VBE input needs a net of its
own in that deck. With it tied to da, sample 6 at fast stopped with 'timestep too small' at 2.17 us, during
the core's start-up in swap state 1, naming the QB diode xcore.x99. It showed in the clean-clone `.ci/run` of
commit 24eefb0 (2026-12-21, 03:12 UTC), where the row dvbe_ratio, already recorded as out of reach, lost
one of its 90 runs. The deck of commit fb2cc1c, with the earlier mux, ran that sample to the end.

The tie put the select switch XMPV, off, between da and db. The same sample ran to the end with the input
grounded, tied to db, or driven from da by a controlled source, so the stall hangs on that path and not on
the die.

## Fix

The VBE input is grounded in the dvbe deck. The off switch then leaks from db to ground about as it would
to Q3's node in the macro, and no ideal element stands in for Q3. All 90 runs at the three corners ran to
the end, and the row read 3.856 % at fast against 3.854 % with the earlier mux.
