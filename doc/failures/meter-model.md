# dVBE bench loaded each test pin to ground

The first dvbe bench modelled the tester's meter as 1 GOhm from each test pin to vss. Each resistor drew about
0.65 nA from its diode node, which is 0.065 % of the 1 uA branch and 0.013 % of the 5 uA branch, and moved
dVBE by 12.6 uV at tt, 27 C, ten times the figure that the meter requirement rests on.

## Cause

A meter reads across its terminals. Its 1 GOhm input sits between dvbe_p and dvbe_n, so it draws dVBE/1 GOhm
(about 0.04 nA), not a common-mode current from both pins.

## Fix

The dvbe bench and the whole-circuit benches load the pins with one 1 GOhm resistor across them. The dvbe bench
then printed meter_load_uv = -1.39 uV at tt, 27 C, against the 2 uV bound of the meter requirement.
