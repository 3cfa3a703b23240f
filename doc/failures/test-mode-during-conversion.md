# test_mode raised during a conversion

ct_control decoded test_mode in every state. Raised while start was held in a conversion, it dropped en and
raised rst_int, so the macro powered down and the integrator was reset, but the state machine kept counting
cycles and adding the stale bs. When test_mode fell, the conversion went on from the same cycle with a fresh
integrator. The logic testbench saw it (N = 256, test_mode high for ten cycles from conversion cycle 97): the
count ended at 136 where the model had counted 77 ones in 149 decisions, and test_en never rose.

## Fix

test_mode acts only from IDLE (`testing = test_mode && state == IDLE`), and the conversion's own decodes no
longer look at it, so raising it during a conversion changes nothing. The testbench now raises test_mode and
test_swap for ten cycles in the middle of a 256-cycle conversion and checks every output and the count as in
a plain conversion. It fails four checks on the earlier RTL and none on the fixed one.
