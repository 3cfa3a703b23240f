# Real-number model and production trim

The model (model/cold_trim_rnm.sv) stands in for the analog macro wherever a record is too long for
transistors: the production trim with five 4096-cycle conversions, and the trimmed error over -40 to 105 C.
It has the macro's control and bitstream ports, runs in Icarus with the RTL of ct_control around it
(model/model_run.sv), and takes every parameter from block runs that the same bench makes at the same corner,
with the same mismatch sample.

## Equations

T is the die temperature in kelvin, VT = kT/q, T0 = 300.15 K, s is the chop and swap state that ct_control
drives, and p is the mirror pair on the 1I node (dem[p] high). The block runs hold pair 0. Each quadratic below
is c0 + c1 (T - T0) + c2 (T - T0)^2 with its own coefficients.

| Quantity | Model |
|---|---|
| Mirror pair share | w_p(T), pair p's current over the mean pair's, quadratic |
| Mirror ratio | r_p = (Σ w - w_p) / w_p |
| ΔVBE of the core | ΔVBE_sp = n_s(T) VT (ln5 + ln(r_p / r_0)), n_s quadratic |
| Amplifier input difference | Vos_s(T), quadratic |
| Iptat copy into the integrator | (ΔVBE_sp + Vos_s) g_s(T) w_0/w_p, g_s (1/R1 times the copy) quadratic |
| VBE of Q3 | VG0_s - (VG0_s - VBE0_s) T/T0 - (η_s - 1) VT ln(T/T0) + n_s VT ln(Iptat_sp / Iptat_s0) |
| Ibe copy out of the integrator | VBE3_sp / (R2_s(T) L(code)), R2_s quadratic |
| Trim ladder | L(code) = 1 + Σ_k (kept_k if bit k else bypassed_k) - L32, the segments as fractions of R2 and the ladder at code 32 |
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
The model rejects a dem that is not one-hot while the macro is on.

## Parameters from block runs

benches/blocks.sp holds the PTAT core, the start-up, the VBE converter, the trim ladder, the test mux and the
steering, with the steering's outputs at 1.4 V, and is run by coldtrim/blocks.py on the header and netlist that
signoff writes for the bench's run. One ngspice session runs one transient per temperature:

| Time | State | Read at the end |
|---|---|---|
| 0 to 70 us | supply ramp, en at 2 us, chop 0 swap 0, Q3's VBE on the pins | Iptat and Ibe copies, Vos, ΔVBE at the diodes, VBE3, VBE3 at the pins through the 1 GOhm meter, top of R2, each mirror pair's current |
| 70 to 205 us | chop and swap 01, 10, 11, 45 us each | the same but the pairs' currents |
| 205 to 210 us | code 31 | each ladder segment's drop and current |
| 210 to 230 us | ΔVBE on the pins, chop 0, swap 0 then 1 | dvbe_p less dvbe_n through the 1 GOhm meter |

Q3's VBE stays on the pins through the holds, so each state gives its VBE reading at no cost in time. The meter
then draws about 0.7 nA of Q3's 2 uA bias, which lowers VBE by 9 uV and moves the reading by about 0.002 C, a
shift that the fit bench's conversion shares. The test_mux path adds about 2 uV between VBE3 and the pins at
tt (vbe_pin_error, in each state).

Each mirror pair's current is the sum of its two units' drain currents (ngspice's `@...[ids]` of the PSP
instance) at the end of the first hold, an operating point of each temperature. coldtrim/blocks.py finds the
units in the netlist that signoff hands over, as the PMOS devices of ptat_core with gate pg and drain p0 to p5,
so the same code reads the schematic and the extracted core, whose instances are named X0, X1 and so on. The
other five DEM positions are taken from these shares, not from held transients of their own, which would have
cost six times the block runs. The pair of the 1I node sits at another drain voltage than the other five, and
the shares at tt read 0.007 % apart for that reason alone, about 0.01 C in the reading.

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

## Trimmed error

The model bench runs the block runs, the trim and then one 4096-cycle conversion every 5 C from -40 to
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
