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
| test_en | in | 1.2 V | connects the test pins |
| vbe_sel | in | 1.2 V | 1 puts Q3's VBE on the test pins in place of ΔVBE |
| bs | out | 1.2 V | bitstream |
| dvbe_p, dvbe_n | out | analog | ΔVBE (db against da), or Q3's VBE against the ground line from Q3's emitters, for a meter of 1 GOhm or more |

ct_control drives en, chop, swap, dem, rst_int, test_en and vbe_sel and counts bs. Its own ports are start,
long_conv (4096 cycles, else 256), test_mode, test_swap, test_chop, test_vbe and test_dem[2:0], with
count[12:0] and done. In test mode chop, swap, vbe_sel and dem follow test_chop, test_swap, test_vbe and
test_dem one clock later.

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
runs at the same corner and mismatch sample. Every figure but the trim step and range comes from run Q,
described at the end. The corners are tt (3.3 V, 27 C), slow (ss, wcs passives and HBT, 3.0 V, -40 C) and fast
(ff, bcs, 3.6 V, 105 C).

| Parameter | Conditions | Value | Limit | Source |
|---|---|---|---|---|
| Error after trim, highest | -40 to 105 C, 4096 cycles, 3 sigma of 30 samples | +0.37 (tt), +1.05 (slow), +0.97 (fast) C | ±2.0 C | model |
| Error after trim, lowest | as above | -0.44 (tt), -1.22 (slow), -0.66 (fast) C | ±2.0 C | model |
| Error after trim, corrected reading | as above, highest and lowest | +0.31 / -0.32 (tt), +0.33 / -0.28 (slow), +0.25 / -0.35 (fast) C | | model |
| Reading before trim | tt at -40, 27, 105 C, 256 cycles with residue | -0.025, -0.028, -0.077 C | ±2 C | transistors |
| Reading before trim | slow, fast | -0.87 C, +1.36 C | ±6 C | transistors |
| Model against transistors | residue-corrected reading, the five conversions above | +0.003 to +0.022 C | ±0.5 C | model and transistors |
| ΔVBE/T against (k/q)ln5 | 3 sigma of 30 samples, worst at fast | 3.85 %, unmet (the kit's NF of 1.018) | ±0.4 % | extracted core |
| Amplifier offset left in the reading | referred to ΔVBE, 3 sigma of 30 samples, worst at slow | -23.2 uV | ±100 uV | extracted core |
| Iptat settling | largest error from 20 us after en, against the final value, the worse of a start from the operating point and one from the supplies ramped up from 0 V (en 10 us after the ramp), worst at slow, set by the ramp start | +0.077 % | ±1 % | transistors |
| Supply current, converting | tt | 39.2 uA | 80 uA | transistors |
| Supply current, powered down | fast, 105 C, clock running | 0.130 uA | 1 uA | transistors |
| Phase margin | PTAT loop, VBE loop, integrator, dump buffer, each at its worst corner | 76.7, 72.7, 66.7, 78.8 deg | 45 deg | transistors |
| Trim step | tt, 27 C, mean of 63 steps | 0.212 C per code | | block runs (fit bench) |
| Trim range | codes 0 and 63 against 32, tt, 27 C | -6.91 C, +6.43 C | | block runs (fit bench) |

The stretch rows (±1.0 C after trim) are missed at slow in the specification's reading, where the spread of
Q3's VBE sets the error after an α trim, and met at every corner in the corrected reading (below). Dynamic element matching takes the mirror's mismatch out of the
count and of the tester's die temperature (doc/model.md, "Trimmed error").

## Trim procedure

The tester holds ct_control in test mode (test_mode = 1) with the die at one temperature near 30 C and reads
the test pins through a meter of 1 GOhm or more:

- ΔVBE with each mirror pair on the 1I node (test_dem = 0 to 5) in both swap states (test_swap = 0 and 1),
  twelve readings whose magnitudes are averaged;
- Q3's VBE (test_vbe = 1, test_dem = 0) in the four chop and swap states (test_chop, test_swap), four
  readings that are averaged;
- one 4096-cycle conversion at code 32, then four at the written code.

coldtrim/trim.py solves ΔVBE = n(T)(kT/q)ln5 for the die temperature T_est with n(T) from
coldtrim/dvbe_fit.json, maps the code-32 count through the fixed conversion F (coldtrim/conversion_fit.json),
picks the code from coldtrim/trim_steps.json and writes it. The four conversions at the written code give
the corrected reading's gain k. doc/model.md gives the procedure and its figures. A meter of 10 MOhm would
read 0.95 C low, and the trim would copy that error into the sensor.

## Corrected reading

An α trim scales the ΔVBE term, so it cancels a spread of Q3's VBE at the trim temperature only. The host can
remove that spread at every temperature with two constants that the trim stores beside the code:

| Constant | Value | Range in the model, 30 samples at each corner |
|---|---|---|
| c | (VBE - VBE_typ(T_est)) X_typ(T_est) / VBE_typ(T_est) | -0.007 to +0.012 |
| k | (X_typ(T_est) + c) / X'_trim | 0.992 to 1.012 |

VBE is the mean of the four VBE readings, VBE_typ(T) the typical four-state VBE at the pins
(coldtrim/vbe_fit.json), X_typ(T) = 1/F⁻¹(T) - 1, and X'_trim = 1/μ - 1 with μ the mean count of the four
conversions at the written code over 4096. A conversion with mean count μ then reads

    T = F(1 / (1 + k X' - c)),   X' = 1/μ - 1

which is the specification's reading F(μ) when k = 1 and c = 0 (coldtrim/correction.py). A die is rejected
at the trim when its VBE lies more than 12 mV from VBE_typ(T_est) or its k lies more than 3 % from 1. The
slow and fast corners put VBE 5.6 mV above and 3.4 mV below typical on average, with 3 sigma of 2.0 mV from
mismatch.

Error after trim, -40 to 105 C, 4096-cycle conversions, 3 sigma of 30 samples at each corner (model, run Q):

| Corner | Specification's reading | Corrected reading |
|---|---|---|
| tt | +0.37 / -0.44 C | +0.31 / -0.32 C |
| slow | +1.05 / -1.22 C | +0.33 / -0.28 C |
| fast | +0.97 / -0.66 C | +0.25 / -0.35 C |

### Error budget

The same benches with mismatch on one group of devices alone (`make model-budget`, started 2026-12-21 02:31
UTC on the tree of commit 24eefb0) show where the error comes from. "None" is one run without mismatch; the
others are 3 sigma of 30 samples. Figures in C, highest / lowest.

| Mismatch | Reading | tt | slow | fast |
|---|---|---|---|---|
| none | specification's | +0.09 / -0.05 | +0.53 / -0.74 | +0.33 / -0.51 |
| none | corrected | +0.14 / -0.01 | +0.18 / +0.00 | +0.07 / -0.11 |
| mirror alone | specification's | +0.29 / -0.36 | +0.70 / -1.05 | +0.64 / -0.64 |
| mirror alone | corrected | +0.23 / -0.12 | +0.31 / -0.17 | +0.19 / -0.17 |
| Q3 alone | specification's | +0.40 / -0.34 | +0.72 / -1.19 | +0.78 / -0.63 |
| Q3 alone | corrected | +0.23 / -0.20 | +0.30 / -0.16 | +0.19 / -0.22 |
| every device (run I) | specification's | +0.50 / -0.42 | +0.91 / -1.35 | +0.98 / -0.64 |
| every device (run I) | corrected | +0.28 / -0.29 | +0.35 / -0.21 | +0.24 / -0.33 |

- The budget was not rerun on the current circuits. Run Q's dice are other draws than run I's, because the
  core's diode clamps reorder the mismatch draws. They read the specification's reading within 0.15 C of run
  I's at each end, and the corrected reading within 0.07 C (above). The 30 tt dice of run L, before the
  clamps, with the model before the DEM move (`signoff sim signoff/cold_trim.toml model --corner tt --samples
  30`, 2026-12-21 11:16 UTC) read +0.39 / -0.28 C corrected against +0.37 / -0.36 C with the move. Die by die the two models differ by up to 0.15 C,
  which is one count of a 4096-cycle conversion (0.16 C) moving in X'_trim or in a reading, so the 3 sigma
  figure of the corrected reading moves by about 0.1 C with small changes of the model alone.
- Without mismatch the correction takes the slow corner from +0.53 / -0.74 C to +0.18 / +0.00 C and the fast
  corner from +0.33 / -0.51 C to +0.07 / -0.11 C. What is left is count quantization (about 0.18 C a count at
  4096 cycles, once in X'_trim and again in each reading) and VBE curvature that differs from typical.
- Q3's area draw (16 units) is the largest random term of the specification's reading, and the correction
  takes most of it out. The mirror's share is small, because dynamic element matching cancels it in the count.
- The rest of every device's spread comes from devices that neither group holds, among them the offset of
  vbe_conv's amplifier, which is not chopped and which the VBE read at the pins does not see, and the current
  copies into the integrator.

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

Converting, the macro draws about 39 uA from avdd and dvdd at tt, of which the PTAT amplifier's second stage
takes 8 uA. Powered down, every bias node is clamped off but the start-up's own bias (about 45 nA at tt), which
stays on so that the start-up has a defined state while avdd ramps, and the macro otherwise draws leakage only.
The PTAT core's diodes are held at vss while en is low, so every enable, the first after power-up included,
starts from the same state.
The logic's own power is not included.

## Curves

![Error after trim](trimmed_error.png)

![Bitstream mean](mu.png)

![Supply current](supply.png)

![PTAT core layout](ptat_core_layout.png)

The curves are drawn by `make plots` (coldtrim/plots.py) from a signoff run's folders.

## Runs

- Run Q: `.ci/run` on a clean clone of commit a6a2b03 with an empty HOME, started 2026-12-22 01:18 UTC on
  8 cores, 37 minutes with no other run beside it. Its `signoff run signoff/cold_trim.toml` ended SIGNOFF OPEN
  (dvbe_ratio unmet, recorded as out of reach), and `signoff run signoff/ptat_core.toml` ended SIGNOFF PASS.
  The conversion at slow reran a stalled supply ramp once. The curves above were drawn from its folders by
  `python3 -m coldtrim.plots <clone>/build/signoff/cold_trim --out doc`.
- Run L: `.ci/run` on a clean clone of commit f4c1fa8, started 2026-12-21 10:14 UTC, the circuits before the
  core's diode clamps and the stronger kick.
- The error budget: `make model-budget`, started 2026-12-21 02:31 UTC on the tree of commit 24eefb0 (run I's
  circuits, before the new amplifier and the DEM move in the model).
- The fit bench: `make fit`, started 2026-12-21 10:08 UTC on the tree of commit 5475d17 (whose circuits and
  model are those of f4c1fa8), typical corner, 11 temperatures from -40 to 105 C.
