# Real-number model and production trim

The model (model/cold_trim_rnm.sv) stands in for the analog macro wherever a record is too long for
transistors: the production trim with five 4096-cycle conversions, and the trimmed error over -40 to 105 C.
It has the macro's control and bitstream ports, runs in Icarus with the RTL of ct_control around it
(model/model_run.sv), and takes every parameter from block runs that the same bench makes at the same corner,
with the same mismatch sample.

## Equations

T is the die temperature in kelvin, VT = kT/q, T0 = 300.15 K, s is the chop and swap state that ct_control
drives, and p is the mirror pair on the 1I node (dem[p] high). The block runs read every state with pair 0
there. Each quadratic below is c0 + c1 (T - T0) + c2 (T - T0)^2 with its own coefficients.

| Quantity | Model |
|---|---|
| Mirror pair share | w_p(T), pair p's current on the 5I node over the mean pair's, quadratic |
| Mirror ratio | r_p = (Σ w - w_p) / w_p |
| ΔVBE of the core | ΔVBE_sp = n_s(T) VT (ln5 + ln(r_p / r_0)), n_s quadratic |
| Amplifier input difference | Vos_s(T), quadratic |
| Iptat copy into the integrator | (ΔVBE_sp + Vos_s) g_s(T) w_0/w_p, g_s (1/R1 times the copy) quadratic |
| VBE of Q3 | VG0_s - (VG0_s - VBE0_s) T/T0 - (η_s - 1) VT ln(T/T0) + n_s VT ln(Iptat_sp / Iptat_s0) |
| Ibe copy out of the integrator | VBE3_sp / (R2_s(T) L(code)), R2_s quadratic |
| Trim ladder | L(code) = 1 + Σ_k (kept_k if bit k else bypassed_k) - L32, the segments as fractions of R2 and the ladder at code 32 |
| Copies after a DEM move | Iptat (1 + m_j(T)) and Ibe (1 + e_j(T)) in the cycle j = 0, 1, 2 that follows a change of p, m_j and e_j quadratic |
| Integrator | slope -Iptat/C while bs = 0, +Ibe/C while bs = 1, held at vcm while rst_int |
| Comparator | bs = (out < offset) at each rising clk and at the release of rst_int, 2 ns after the edge |
| Test pins, ΔVBE | ±(ΔVBE_{0 swap, p} + pin_error_swap) while test_en |
| Test pins, VBE | VBE3_sp + vbe_pin_error_s while test_en and vbe_sel |

The VBE form is the usual one for a PTAT-biased diode. With the bias an Iptat copy, η absorbs the current's
own temperature dependence, so the fitted η is not the kit's XTI.

With pair p on the 1I node the mirror ratio is r_p, and pg settles where pair p carries ΔVBE over R1. Every
Iptat copy then scales by w_0/w_p against the held state, Q3's bias with them. A mirror pair that is strong by
ε reads ΔVBE low by about 1.2ε·n VT in its own position and high by a fifth of that in each other, so the
first-order error cancels over the six positions that ct_control holds for equal shares of every quarter.
The shares are taken at one drain voltage, the 5I node's, because the pair on the 1I node carries more
current by gds times the step between the nodes, and the same factor on every pair cancels in r_p/r_0 and
in w_0/w_p. The model rejects a dem that is not one-hot while the macro is on.

A DEM move disturbs the loop for a few cycles (see DEM moves below), and the model carries it as each copy's
mean change over each of the three cycles after the move. The comparator sees the integrator only at the
clock edges, so a cycle's mean is all that the count needs, and the change reaches the integrator only in a
cycle whose decision steers that copy into it.

## Parameters from block runs

benches/blocks.sp holds the PTAT core, the start-up, the VBE converter, the trim ladder, the test mux and the
steering, with the steering's outputs at 1.4 V, and is run by coldtrim/blocks.py on the header and netlist that
signoff writes for the bench's run. One ngspice session runs one transient per temperature:

| Time | State | Read at the end |
|---|---|---|
| 0 to 49.5 us | supply ramp, en at 2 us, chop 0 swap 0, Q3's VBE on the pins, mirror pair 1 on the 1I node | each mirror pair's current |
| 49.5 to 79.5 us | DEM move to pair 0 at 49.5 us, three clock cycles | the charge of the Iptat and Ibe copies in each cycle |
| 79.5 to 80 us | | Iptat and Ibe copies, Vos, ΔVBE at the diodes, VBE3, VBE3 at the pins through the 1 GOhm meter, top of R2, each mirror pair's current |
| 80 to 215 us | chop and swap 01, 10, 11, 45 us each | the same but the pairs' currents |
| 215 to 220 us | code 31 | each ladder segment's drop and current |
| 220 to 240 us | ΔVBE on the pins, chop 0, swap 0 then 1 | dvbe_p less dvbe_n through the 1 GOhm meter |

Q3's VBE stays on the pins through the holds, so each state gives its VBE reading at no cost in time. The meter
then draws about 0.7 nA of Q3's 2 uA bias, which lowers VBE by 9 uV and moves the reading by about 0.002 C, a
shift that the fit bench's conversion shares. The test_mux path adds about 2 uV between VBE3 and the pins at
tt (vbe_pin_error, in each state).

Each mirror pair's current is the sum of its two units' drain currents (ngspice's `@...[ids]` of the PSP
instance), read just before the move with pair 1 on the 1I node and at the end of the first hold with pair 0
there, two operating points of each temperature. coldtrim/blocks.py finds the units in the netlist that
signoff hands over, as the PMOS devices of ptat_core with gate pg and drain p0 to p5, so the same code reads
the schematic and the extracted core, whose instances are named X0, X1 and so on. Pairs 1 to 5 give their
share on the 5I node from the second reading, and pair 0 from the first, carried over by the sum of pairs 2 to
5, which sit on the 5I node in both. Every DEM position is computed from these shares, not from a held
transient of its own, which would have cost six times the block runs. The block runs print every figure to
ten digits (`print` with numdgt = 10), because the drain step is 60 to 110 ppm of a pair's current.

The move is driven as the macro drives it. Pairs 0 and 1 take their dem lines from a 1.2 V kit inverter
(sg13g2_inv_1, as the benches' output cells) with 0.3 ns input edges, through level_up_bare and the top cell's
30 fF wire loads, so the shifters' slow rise gives the real break-before-make, and the other four lines are
held. These devices come last in the deck, so every block above keeps its mismatch draw. The model benches
list level_up_bare among their cells, so the shifter comes from signoff's netlist.

The session saves only the vectors that it reads, and runs its transients one after another without a
`reset`, which would load the circuit again (about a tenth of the block runs' CPU time) and drop the save list.
Each transient starts from its own initial conditions, and one sample's block runs with and without the resets
printed equal figures to the last digit (tt, 2026-12-20 21:21 UTC).

Holds of 45 us agree within 0.001 % with runs that start in each state, and cost a third of them: one
sample's three temperatures took 18.8 s of CPU time against 59.7 s with one transient per state (the median of
three pairs run in turn on one machine, ratio 0.34, 2026-12-20 08:57 UTC). The pins are read only at the
tester's temperature. coldtrim/model.py fits each quadratic and the VBE form by least squares through the
temperatures (exactly, with three) and writes the parameter file that the model reads by name and order.

The conversion bench uses -40, 27 and 105 C. The model bench uses -40, 31.5 and 105 C, and reads the pins at
31.5 C. A sample's runs share one mismatch draw, which a change of temperature keeps. With an earlier version
of the block deck (one transient per state) we ran one sample (tt, seed 7) at 105 C in a session of its own and
in a session after -40 and 31.5 C, and the currents, voltages and ladder figures that both printed were equal.

A session that stalls with 'timestep too small' during the supply ramp, before en rises, is run once more with
a 0.5 us ramp, and the bench prints block_reruns. One stall was seen in 90 samples (tt, sample 2, 105 C, on Q3
at zero current). Ramps of 0.5 and 1.5 us, and en rising with the supply, all ran there and gave the same Iptat
in states 00 and 11 to six digits.

## What the model leaves out

- Noise. ngspice's devices are silent in transient, and the model draws none, so the four trim conversions of
  one die give equal counts.
- Charge injected by the steering switches, junction leakage and the integrator OTA's finite gain. They show
  up as the difference between the model and the whole-circuit conversion (diff_c).
- The integrator capacitor is fixed at 20 pF (cap_cmim, 115 um square). The reading is a ratio of the two
  currents and does not depend on it.
- The comparator offset is zero. The comparator is not in the block runs, and a fixed offset moves the count by
  one cycle at most at the start of a conversion.
- Every DEM move is carried as the one that the block runs make, from pair 1 to pair 0 in chop and swap state
  00. The moves that come with a chop or swap change at a quarter's start get the same change on top of the
  new state's currents. With mismatch, the measured change also holds the loop's settling between the two
  positions' currents, which differs from move to move and sums to about zero over a quarter in the circuit,
  while the model applies the same value at each of the conversion's 23 moves.

## Production trim

coldtrim/trim.py is the tester's procedure, and the model bench runs it on each die. The tester reads 16
voltages and counts five conversions.

1. The die sits at 31.5 C, which the procedure is not told. ct_control's test mode holds the macro on with the
   pins connected, and ΔVBE is read through the 1 GOhm meter with each of the six mirror pairs on the 1I node
   (test_dem 0 to 5) in both swap states, and the twelve magnitudes are averaged. One pair alone would copy
   its mismatch into the die temperature.
2. The die temperature T_est is the solution of ΔVBE = n(T)(kT/q)ln5, with n(T) quadratic, fitted to typical
   block runs at the pins under the same meter (coldtrim/dvbe_fit.json).
3. With test_vbe high, Q3's VBE is read at the pins in the four chop and swap states (test_chop, test_swap)
   with pair 0 on the 1I node, and averaged. In one state it carries the diodes' area mismatch through Q3's
   Iptat bias and the held amplifier offset, which only the four states cancel.
4. One 4096-cycle conversion at code 32 is counted as the product counts it and mapped through the fixed
   conversion F (coldtrim/conversion_fit.json). The code is the one whose entry in the step table
   (coldtrim/trim_steps.json, the reading shift of each code at 27 C, typical) comes nearest to the
   difference. A difference beyond codes 0 and 63 by more than half a step fails. The code is written.
5. Four 4096-cycle conversions at the written code give X'_trim = 1/μ - 1, with μ their mean count over
   4096 cycles.
6. The host stores two constants beside the code:
   c = (VBE - VBE_typ(T_est)) X_typ(T_est)/VBE_typ(T_est) and k = (X_typ(T_est) + c)/X'_trim, where
   VBE_typ is the typical four-state VBE at the pins (coldtrim/vbe_fit.json) and X_typ(T) = 1/F⁻¹(T) - 1.
7. A die whose VBE lies more than 12 mV from VBE_typ(T_est), or whose k lies more than 3 % from 1, is
   rejected.

The specification's reading of a conversion is F(μ). The corrected reading (coldtrim/correction.py) is
T = F(1/(1 + k X' - c)) with X' = 1/μ - 1, and a host that ignores k and c (k = 1, c = 0) reads as the
specification's procedure does.

With X = 1/μ - 1 = VBE/(αΔVBE), a VBE error proportional to T adds a constant c to X, and a gain error of
ΔVBE, of the current copies or of α scales X. The α trim cancels a VBE error only at the trim temperature,
while c removes it at every temperature, and k removes the gain error left after the code's rounding. What
neither removes is VBE curvature that differs from typical, the offset of vbe_conv's amplifier (not chopped,
and not seen at the pins, which read Q3 itself), and the count's quantization, about 0.18 C a count at 4096
cycles in both X'_trim and every reading.

In the model the four conversions at the written code give equal counts, because the model draws no noise.
Step 4 used to average four conversions at code 32, which gave the same code in the model.

`make fit` makes the four files and model/typical.params from one typical run of the fit bench, and writes
that they are generated. The fit bench's last run (started 02:28 UTC on 2026-12-21, 11 temperatures from -40
to 105 C, on the drawn core) gave a largest conversion fit error of 0.0022 C, a largest n(T) fit error of
0.0015 C, a largest VBE fit error of 40 uV, and 0.212 C per code on average, with codes 0 and 63 at -6.91 and
+6.43 C.

## Agreement with the transistors

The conversion bench runs the whole circuit for 256 cycles, then the block runs at -40, 27 and 105 C (and at
its own temperature) with the same header, and the model's 256-cycle conversion at the same point. Both
readings are residue-corrected, with the steps a and b measured from the integrator's levels at the clock
edges in the same way. Both run with DEM: ct_control moves the mirror's 1I branch through the six pairs in the
transistor run, and the model takes each position from the pairs' shares. In run I, `.ci/run` on a clean clone
of commit 24eefb0 started 03:12 UTC on 2026-12-21, the model's count equalled the transistors' count at all five
points, and diff_c was +0.036 (tt, -40 C), +0.048 (tt, 27 C), +0.109 (tt, 105 C), +0.036 (slow) and +0.056 C
(fast), against the specification's 0.5 C. Run G (commit 272086b, before the VBE test state) gave +0.035,
+0.046, +0.106, +0.033 and +0.055 C. The 0.002 C of the meter's load on Q3 in the block runs, which the
transistor runs do not have, is part of the difference.

Runs I and G predate the model's DEM move. With the move carried and the shares taken on the 5I node, the tt
points read +0.007, +0.009 and +0.019 C (run M, under DEM moves). Run L, the clean-clone `.ci/run` of commit
f4c1fa8 with the new amplifier and start-up (2026-12-21 from 10:14 UTC), reads +0.0070, +0.0087 and +0.0199 C
at tt, -40, 27 and 105 C, +0.0044 C at slow and +0.0228 C at fast.

## DEM moves

At each DEM move the pair that leaves the 1I node and the pair that joins it change drain voltage by the step
between the 5I and 1I nodes (5ΔVBE, 0.29 V at tt, 105 C), and for the few nanoseconds of the bare shifter's
slow rise the 1I node has no source. The loop answers with a dip of Iptat that lasts about one clock cycle and
then rings back for another two, always the same way. A conversion moves the pair 23 times (five moves in each
quarter and one at each of the three later quarter starts) whatever its length, so the dip matters at 256
cycles and hardly at 4096.

The block runs make one move, from pair 1 to pair 0 at 49.5 us in chop and swap state 00, with the dem lines
driven as in the macro (see Parameters from block runs). Start-up has settled there to about 20 ppm. Each
copy's charge into its 1.4 V source is integrated over each of the three clock cycles after the move, on every
time point of the transient, and taken against the settled current at the end of the first hold, 30 us after
the move. The model applies each copy's mean change over each of those cycles, and only in the cycles whose
decision steers that copy into the integrator. The first hold is 10 us longer than before, because 20 us
after the move the loop was still ringing (failure note "DEM move placed before the loop had settled").

Block runs of the conversion bench at tt, without mismatch (run M below):

| | -40 C | 27 C | 105 C |
|---|---|---|---|
| Iptat copy | 399.97 nA | 515.96 nA | 648.71 nA |
| Iptat change in cycles 0, 1, 2 after the move | -0.169, +0.024, -0.003 % | -0.175, +0.023, -0.003 % | -0.182, +0.022, -0.003 % |
| Ibe change in cycles 0, 1, 2 | -0.001, -0.002, +0.001 % | +0.001, -0.006, +0.001 % | +0.006, -0.017, +0.002 % |
| Charge of one move, Iptat and Ibe copies, each steered in throughout | -5.91 and -0.15 fC | -8.03 and -0.24 fC | -10.52 and -0.35 fC |
| Drain step, a pair's current on the 1I node over the 5I node | +61.5 ppm | +81.7 ppm | +107.1 ppm |

The drain step is 3.7e-4 of a pair's current per volt of the node step. Read at one position, as before, it
put about five sixths of itself into pair 0's share, and the model's positions 1 to 5 carried about
1.75 gds ΔV too much Iptat. Taken on the 5I node, the six shares of these runs are equal to seven digits.

Whole-circuit conversions of 256 cycles at tt, each with its own block runs and the model's conversion at the
same point (run M). "Held" keeps mirror pair 0 on the 1I node in the transistor run (ct_control's dem lines
held by benches/ct_cosim.v built with HELD_PAIR) and in the model (+held_pair). Readings in °C:

| Point | DEM | Count | Residue | reading_c | error_c | Model reading | diff_c |
|---|---|---|---|---|---|---|---|
| -40 C | moving | 105 | -0.4119 | -40.0240 | -0.0240 | -40.0172 | +0.0068 |
| -40 C | held | 105 | -0.4044 | -40.0053 | -0.0053 | -40.0007 | +0.0047 |
| 27 C | moving | 131 | -0.1547 | 26.9729 | -0.0271 | 26.9816 | +0.0087 |
| 27 C | held | not finished | | | | | |
| 105 C | moving | 160 | -0.1374 | 104.9182 | -0.0818 | 104.9372 | +0.0190 |
| 105 C | held | 160 | -0.1127 | 104.9862 | -0.0138 | 105.0029 | +0.0167 |

The moves lower the transistors' reading by 0.0187 C at -40 C and 0.0680 C at 105 C, and the model's by
0.0166 and 0.0657 C. The held run of run M at 27 C was stopped before its end. Before this change the
model's diff_c with DEM moving was +0.036, +0.048 and +0.109 C at -40, 27 and 105 C (run I, under Agreement
with the transistors), and the held runs show what is left once the moves are out of both, +0.005 and
+0.017 C. The model's count equals the transistors' at every point.

Run M: `signoff sim signoff/cold_trim.toml conversion --corner tt -j 1 --out build/dem/moving` (-40 and 105 C,
started 08:14 UTC), `signoff sim signoff/cold_trim.toml conversion_held --corner tt --at temp=T -j 1
--out build/dem/held_T` for 105, -40 and 27 C (started 08:20, 09:04 and 09:45 UTC), and
`signoff sim signoff/cold_trim.toml conversion_moving --corner tt --at temp=27 -j 1 --out build/dem/moving_27`
(started 09:15 UTC), all on 2026-12-21 on the drawn core, with the code of commit 7787838. Later commits up to
1ba3bd8, under which the later points started, changed tests, comments, bench entries and the order in which
a missing block-run figure is reported. The conversion bench's own 27 C point was stopped, because
conversion_moving ran it. Each point took about 42 minutes of wall time on a loaded machine. `make dem-moves`
runs the same six points in one command, three at a time.

The same six points on the new amplifier and start-up (commit f4c1fa8): the moving points are run L's own
conversions at tt (`.ci/run` on a clean clone, 2026-12-21 from 10:14 UTC), and the held points
`signoff sim signoff/cold_trim.toml conversion_held --corner tt --at temp=-40,27,105 -j 3` on the same tree
(10:53 to 11:31 UTC). Readings in °C:

| Point | DEM | Count | reading_c | error_c | Model reading | diff_c | ramp_reruns |
|---|---|---|---|---|---|---|---|
| -40 C | moving | 105 | -40.0251 | -0.0251 | -40.0181 | +0.0070 | 0 |
| -40 C | held | 105 | -40.0056 | -0.0056 | -40.0009 | +0.0048 | 0 |
| 27 C | moving | 131 | 26.9725 | -0.0275 | 26.9811 | +0.0087 | 0 |
| 27 C | held | 131 | 26.9934 | -0.0066 | 27.0009 | +0.0075 | 0 |
| 105 C | moving | 160 | 104.9225 | -0.0775 | 104.9424 | +0.0199 | 0 |
| 105 C | held | 160 | 104.9853 | -0.0147 | 105.0027 | +0.0174 | 0 |

The moves lower the transistors' reading by 0.0195, 0.0209 and 0.0628 C at -40, 27 and 105 C, and the model's
by 0.0172, 0.0198 and 0.0603 C. Every diff_c is within 0.02 C, and the model's count equals the transistors'
at every point. These six were not run as the one command `make dem-moves`.

The move makes the model bench dearer. One tt sample's block runs take 11 823 Newton iterations over the
three temperatures against 9 835 before (the shifters during the supply ramp, about 100 time points at the move,
and the 10 us more), and ten 4096-cycle conversions in Icarus take 2.05 to 2.09 s against 1.64 to 1.74 s,
because each cycle now works out the copies' change. `signoff sim signoff/cold_trim.toml model --corner tt
--samples 0` before (commit a7ed9aa) and after (commit 1ba3bd8), one warm-up and four pairs in turn,
2026-12-21 09:47 to 09:55 UTC on a machine shared with other runs, whole-process figures, median (minimum to
maximum):

| Bench | CPU seconds |
|---|---|
| before | 36.1 (26.6 to 38.1) |
| after | 45.5 (41.7 to 49.0) |
| ratio, pair by pair | 1.30 (1.21 to 1.56) |

The warm-up pair read 33.8 and 31.1 s. At 90 samples in CI the ratio adds about 14 CPU minutes to the model
bench and as much again to the planted ladder fault, which reruns it.

The same dice before and after the change, `signoff sim signoff/cold_trim.toml model --corner tt,slow,fast
--samples 5 -j 1` on commits a7ed9aa and 1ba3bd8 (2026-12-21, 09:55 and 09:58 UTC), 3 sigma of the five
samples' extremes in °C, as the rows read them:

| Figure | before | after |
|---|---|---|
| trimmed_error_high (slow) | +1.040 | +1.146 |
| trimmed_error_low (slow) | -1.307 | -1.106 |
| corrected_error_high_stretch (tt) | +0.341 | +0.353 |
| corrected_error_low_stretch (fast) | -0.334 | -0.334 |

The untrimmed readings agree die by die but for single counts (0.16 C at 4096 cycles), so the draws did not
move. The tester's die temperature reads about 0.015 C lower at every corner (die_error_c, tt -0.014 to +0.024 C
against +0.002 to +0.038 C), which is the drain step taken out of the twelve ΔVBE readings at the pins. Five
samples move the 3 sigma figures by a tenth of a degree with single count flips, so these are no estimate of
the 30-sample rows.

## Trimmed error

The figures below are from run I, before the model carried the DEM move, and have not been rerun at 30
samples since. The model bench runs the block runs, the trim and then one 4096-cycle conversion every 5 C from -40 to
105 C at the written code, and prints the highest and lowest error of the sweep in the specification's reading
(trimmed_max_c, trimmed_min_c) and in the corrected reading (corrected_max_c, corrected_min_c). Figures from
run I, 30 samples at each corner. The columns "pair 0 held" are the same dice with the mirror's pair 0 on the
1I node through the trim (two ΔVBE readings at the pins) and the sweep, as without DEM (`make model-held`,
started 2026-12-21 04:06 UTC on commit 24eefb0 and the dvbe deck's change, which the model bench does not
use). The netlist and the samples are the same, so each die draws the same mismatch in both.

| Corner | Specification's reading, mean | 3 sigma | Corrected, 3 sigma | Codes | Pair 0 held, 3 sigma, specification's / corrected | Die temperature, 1 sigma (held) |
|---|---|---|---|---|---|---|
| tt | +0.17 / -0.13 C | +0.50 / -0.42 C | +0.28 / -0.29 C | 28 to 39 | +0.64 / -0.64 C, +0.56 / -0.52 C | 0.011 C (0.126 C) |
| slow | +0.59 / -0.80 C | +0.91 / -1.35 C | +0.35 / -0.21 C | 35 to 46 | +1.12 / -1.51 C, +0.58 / -0.55 C | 0.012 C (0.128 C) |
| fast | +0.50 / -0.31 C | +0.98 / -0.64 C | +0.24 / -0.33 C | 24 to 34 | +1.10 / -0.82 C, +0.55 / -0.60 C | 0.010 C (0.123 C) |

The ±2.0 C rows are met at every corner with 0.65 C to spare. In the specification's reading the stretch row
is met at tt and fast and missed at slow (-1.35 C), where the spread of Q3's VBE, which an α trim cancels only
at the trim temperature, sets the mean. The corrected reading holds ±0.5 C at every corner, with 0.15 C to
spare at its worst. DEM narrows every figure: it removes the mirror's gain error from the count, and the
twelve readings at the pins take the mirror's mismatch out of the tester's temperature, which the trim would
otherwise copy into the sensor. Without it the corrected reading would miss ±0.5 C at every corner. The
datasheet's error budget splits the figures by source.

Run G, before the VBE test state, gave +0.43/-0.39, +0.97/-1.34 and +0.95/-0.66 C in the specification's
reading. The test mux's new devices come before the steering's in the netlist, so the steering's devices draw
other mismatch numbers and the dice differ. The 3 sigma figures of 30 samples move by about 0.1 C with the draw
alone: the same bench with a first version of the mux (four devices more) read +0.48/-0.42, +0.96/-1.20 and
+0.96/-0.69 C (2026-12-21 01:39 UTC).

The planted fault tests/faults/ladder_segment_length.patch draws the 16-LSB segment at the 8-LSB segment's
length, so every code with bit 4 set sits 1.7 C below the step table that the trim uses, and the trimmed
error runs out of bounds (caught in runs F, G and I).
