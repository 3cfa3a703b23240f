# cold-trim datasheet

cold-trim is a BJT temperature sensor macro for IHP SG13G2. A chopped PTAT core and a VBE-to-current
converter feed a first-order current-mode sigma-delta modulator, whose bitstream leaves on a 1.2 V line to
the conversion control ct_control. It reads -40 to 105 C and is trimmed once, at one temperature, from the
tester's reading of ΔVBE at two test pins. The macro wakes for each conversion and draws less than 1 uA between
conversions.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| avdd, vss | supply | 3.0 to 3.6 V | analog supply and common ground |
| dvdd | supply | 1.08 to 1.32 V | input side of the level shifters and the bitstream driver |
| en | in | 1.2 V | 1 powers the macro up |
| clk | in | 1.2 V | 100 kHz comparator strobe |
| chop | in | 1.2 V | amplifier chop phase |
| swap | in | 1.2 V | diode swap phase |
| rst_int | in | 1.2 V | 1 holds the integrator in reset |
| dem[5:0] | in | 1.2 V | one-hot, the mirror pair that feeds the core's 1I node |
| trim[5:0] | in | 1.2 V | trim code, 0.212 C per code at 27 C |
| test_en | in | 1.2 V | connects the diodes to dvbe_p and dvbe_n |
| bs | out | 1.2 V | bitstream |
| dvbe_p, dvbe_n | out | analog | ΔVBE for a meter of 1 GOhm or more |

ct_control drives en, chop, swap, dem, rst_int and test_en and counts bs. Its own ports are start, long_conv
(4096 cycles, else 256), test_mode, test_swap and test_dem[2:0], with count[12:0] and done.

## Dynamic element matching

The 1:5 mirror of the PTAT core is twelve units in six pairs, each pair placed symmetrically about the centre
of one row (D 0 1 2 3 4 5 5 4 3 2 1 0 D). With dem[k] high, pair k feeds the 1I node and the other five the
5I node, through two NMOS switches per pair in series with the units' drains. ct_control cuts every chop and
swap quarter into six slots of 10 or 11 cycles (170 or 171 at 4096 cycles), one for each pair, so the mirror's
first-order mismatch and its product with the diodes' mismatch cancel in the count. Out of a conversion, and
from reset, pair 0 is selected, because the core's 1I node must have a source whenever the macro is on. In
test mode the tester picks the pair with test_dem (codes 6 and 7 select pairs 0 and 1).

## Operating conditions

| Parameter | Min | Typ | Max |
|---|---|---|---|
| avdd | 3.0 V | 3.3 V | 3.6 V |
| dvdd | 1.08 V | 1.2 V | 1.32 V |
| Die temperature | -40 C | | 105 C |
| clk | | 100 kHz | |
| Tester's meter across dvbe_p and dvbe_n | 1 GOhm | | |

## Electrical characteristics

Each figure names its source: the whole circuit or a block on transistors (the drawn core extracted, every
other block from its schematic with estimated wire loads), or the real-number model with parameters from block
runs at the same corner and mismatch sample. Every figure but the trim step and range comes from run G,
described at the end. The corners are tt (3.3 V, 27 C), slow (ss, wcs passives and HBT, 3.0 V, -40 C) and fast
(ff, bcs, 3.6 V, 105 C).

| Parameter | Conditions | Value | Limit | Source |
|---|---|---|---|---|
| Error after trim, highest | -40 to 105 C, 4096 cycles, 3 sigma of 30 samples | +0.43 (tt), +0.97 (slow), +0.95 (fast) C | ±2.0 C | model |
| Error after trim, lowest | as above | -0.39 (tt), -1.34 (slow), -0.66 (fast) C | ±2.0 C | model |
| Reading before trim | tt at -40, 27, 105 C, 256 cycles with residue | -0.022, -0.025, -0.080 C | ±2 C | transistors |
| Reading before trim | slow, fast | -0.86 C, +1.37 C | ±6 C | transistors |
| Model against transistors | residue-corrected reading, the five conversions above | +0.033 to +0.106 C | ±0.5 C | model and transistors |
| ΔVBE/T against (k/q)ln5 | 3 sigma of 30 samples, worst at fast | 3.85 %, unmet (the kit's NF of 1.018) | ±0.4 % | extracted core |
| Amplifier offset left in the reading | referred to ΔVBE, 3 sigma of 30 samples, worst at slow | -22.0 uV | ±100 uV | extracted core |
| Iptat settling | 20 us after en, against its final value, worst at slow | +0.26 % | ±1 % | transistors |
| Supply current, converting | tt | 35.0 uA | 80 uA | transistors |
| Supply current, powered down | fast, 105 C, clock running | 0.070 uA | 1 uA | transistors |
| Phase margin | PTAT loop, VBE loop, integrator, dump buffer, each at its worst corner | 54.4, 72.7, 66.7, 78.8 deg | 45 deg | transistors |
| Trim step | tt, 27 C, mean of 63 steps | 0.212 C per code | | block runs (fit bench) |
| Trim range | codes 0 and 63 against 32, tt, 27 C | -6.91 C, +6.43 C | | block runs (fit bench) |

The stretch rows (±1.0 C after trim) are missed at slow, where the spread of Q3's VBE sets the error after an
α trim. Dynamic element matching takes the mirror's mismatch out: the same dice with mirror pair 0 held
through trim and sweep read +0.62/-0.66 (tt), +1.19/-1.48 (slow) and +1.02/-0.91 C (fast)
(`make model-held`, 2026-12-20 20:40 UTC), and the tester's die temperature spreads by 0.012 C (one sigma)
with the twelve readings against 0.126 C with pair 0 alone.

## Trim procedure

The tester holds ct_control in test mode (test_mode = 1) with the die at one temperature near 30 C, reads ΔVBE
through a meter of 1 GOhm or more with each mirror pair on the 1I node (test_dem = 0 to 5) in both swap states
(test_swap = 0 and 1), and averages the twelve magnitudes.
coldtrim/trim.py solves ΔVBE = n(T)(kT/q)ln5 for the die temperature with n(T) from coldtrim/dvbe_fit.json,
averages four 4096-cycle conversions at code 32, maps the mean count through coldtrim/conversion_fit.json, and
picks the code from coldtrim/trim_steps.json. doc/model.md gives the procedure and its figures. A meter of
10 MOhm would read 0.95 C low, and the trim would copy that error into the sensor.

## Timing

| Phase | Cycles of clk | Time at 100 kHz |
|---|---|---|
| Wake (en = 1, rst_int = 1) | 4 | 40 us |
| Conversion, product | 4096 | 41.0 ms |
| Conversion, transistor benches | 256 | 2.56 ms |
| Swap = 1 | N/4 to 3N/4 | |
| Chop = 1 | N/2 to N | |
| Each mirror pair on the 1I node | 10 or 11 of every N/4 at N = 256, 170 or 171 at N = 4096 | |

After the last cycle ct_control holds done and the count and drops en until start falls. Raising test_mode
during a conversion does nothing. The product reads the 4096-cycle count alone, through the fixed
second-order conversion T = c0 + c1 μ + c2 μ².

## Power

Converting, the macro draws about 35 uA from avdd and dvdd at tt. Powered down, every bias node is clamped off
and the macro draws leakage only. The logic's own power is not included.

## Curves

![Error after trim](trimmed_error.png)

![Bitstream mean](mu.png)

![Supply current](supply.png)

![PTAT core layout](ptat_core_layout.png)

The curves are drawn by `make plots` (coldtrim/plots.py) from a signoff run's folders.

## Runs

- Run G: `.ci/run` on a clean clone of commit 272086b with an empty HOME, started 2026-12-20 21:27 UTC on
  8 cores. Its `signoff run signoff/cold_trim.toml` ended SIGNOFF OPEN (dvbe_ratio unmet, recorded as out of
  reach), and `signoff run signoff/ptat_core.toml` ended SIGNOFF PASS. Its conversion at tt, -40 C stalled in
  the supply ramp and ran again with a 1 us ramp (doc/failures/conversion-ramp-stall.md). The curves above
  were drawn from its folders by `python3 -m coldtrim.plots <clone>/build/signoff/cold_trim --out doc`.
- Run F: `signoff run` of both configurations in a working tree at commit 4411cd3, started 20:06 UTC, with
  the same figures but at tt, -40 C, where the conversion stalled before the bench reran such stalls.
- The fit bench: `make fit`, started 2026-12-20 20:06 UTC, typical corner, 11 temperatures from -40 to 105 C.
