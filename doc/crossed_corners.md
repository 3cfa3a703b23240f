# Crossed corners

The locked corners pair slow process with 3.0 V and -40 C and fast process with 3.6 V and 105 C. The
specification's ranges also allow the other pairings, so we run each block's shortest bench at the crossings
below. They are kept in crossed/cold_trim_crossed.toml, outside signoff/, so CI never runs them, and
`make crossed` runs them (about 50 minutes on 2 cores, most of it the supply bench). No whole-circuit
conversion is part of it. The blocks are listed there with the bench that exercises each one.

| Crossing | MOS | Supply | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_105c_3v0 | ss | 3.0 V | 105 C | wcs |
| ff_m40c_3v6 | ff | 3.6 V | -40 C | bcs |
| ff_105c_3v0 | ff | 3.0 V | 105 C | bcs |
| tt_m40c_3v0, tt_105c_3v0 | tt | 3.0 V | -40, 105 C | typical |
| tt_m40c_3v6, tt_105c_3v6 | tt | 3.6 V | -40, 105 C | typical |
| ss_bcs_m40c, ss_bcs_105c | ss | 3.3 V | -40, 105 C | bcs |
| ff_wcs_m40c, ff_wcs_105c | ff | 3.3 V | -40, 105 C | wcs |
| ff_wcs_m40c_3v6 | ff | 3.6 V | -40 C | wcs |

The last row is not one of the pairings above. It is the point where the start-up threshold sink is largest
against Iptat, and it is kept as a case of its own.

## Benches

- startup, stability_ptat: pg carries the macro's 16 Iptat units outside the core and start-up (vbe_conv 10,
  integrator 3, steering 2, vcm_ref 1), vbe_conv's power-down clamp and the top's 100 fF of wire.
  startup also prints the start-up block's own current once started, and the threshold margin: a second
  copy of the block on its own supply, with its pg swept at DC, gives the unit current at which the kick
  falls, and the margin is the final unit current over it.
- stability_vbe: one vbe_conv on a real ptat_core and startup, so Iptat follows the rppd and hbt corners.
  The two injections run one after the other at one operating point. It also prints Vds - Vdsat of the
  input pair and the amplifier's input offset (top - vbe).
- stability_int: the integrator with the real vcm_ref, steering and comparator, Iptat from a real core, nb
  from a real vbe_conv at trim code 32, and the top's wire loads. bs and the comparator clock are held in
  each of their four states, and the figure is the smallest margin.
- stability_dump: vcm_ref's dump buffer as a follower, its loop broken at the inverting gate (fb), with the
  same macro around it. bs is held in both states, which puts either the Iptat source or the Ibe/2 sink on
  vdump. It also prints vdump - vcm in both states.
- headroom: the macro of stability_int at its operating point, bs held in both states, printing Vds - Vdsat
  of the steering's Iptat source and Ibe/2 sink, their cascodes XPC and XNC, and the two switches that
  conduct. No row reads it.
- chop_offset and dvbe run without mismatch samples. supply is the whole circuit's wake, 16 cycles and
  power-down.

The held-state AC benches take a DC path of 200 kOhm from out to sum, so the integrator finds an operating
point with the steering held. Its corner with the 20 pF feedback cap is near 40 kHz. Where gmin and source
stepping fail, ngspice's transient operating point runs for 300 us, and a point with vbe_conv out of
regulation is rejected (doc/failures/stability-false-operating-point.md).

## Results at the crossings

Figures are from the schematics of the design as committed, with the start-up of finding R18, the steering
cascodes of R20 and the vbe_conv load of R21. PM is in degrees, the Iptat error in %, currents in uA. The
column "before" is the startup bench with the start-up that this one replaced. The start-up current is the
block's own, once started.

| Crossing | startup error % before | startup error % | threshold margin | start-up uA | PTAT PM | VBE PM | integrator PM | dump PM | chop_offset uV | dvbe ratio % | supply converting / powered down uA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_105c_3v0 | 0.34 | 1.34 | 7.52 | 0.109 | 65.8 | 83.4 | 70.2 | 81.1 | -3.0 | 3.77 | 38.4 / 0.043 |
| ff_m40c_3v6 | 2.15 | 1.83 | 5.38 | 0.173 | 54.8 | 64.1 | 66.6 | 79.4 | -1.4 | 1.26 | 31.8 / 0.054 |
| ff_105c_3v0 | 2.62 | 0.83 | 7.27 | 0.142 | 56.7 | 73.8 | 66.4 | 78.8 | 0.6 | 3.74 | 46.8 / 0.055 |
| tt_m40c_3v0 | 0.24 | 0.02 | 6.74 | 0.099 | 59.6 | 68.7 | 68.2 | 80.6 | -1.5 | 1.27 | 28.4 / 0.040 |
| tt_105c_3v0 | 2.69 | 1.80 | 7.39 | 0.124 | 61.4 | 78.8 | 68.4 | 80.0 | -2.3 | 3.76 | 42.2 / 0.047 |
| tt_m40c_3v6 | 1.34 | 1.07 | 5.51 | 0.148 | 59.6 | 68.7 | 68.6 | 80.6 | -1.3 | 1.27 | 28.6 / 0.051 |
| tt_105c_3v6 | 0.47 | 0.34 | 6.31 | 0.162 | 61.4 | 78.8 | 68.7 | 80.0 | -1.8 | 3.76 | 42.4 / 0.060 |
| ss_bcs_m40c | 0.29 | 0.35 | 6.53 | 0.116 | 58.2 | 67.9 | 66.8 | 79.8 | -1.4 | 1.26 | 31.5 / 0.042 |
| ss_bcs_105c | 2.95 | 1.34 | 7.30 | 0.140 | 60.0 | 76.1 | 66.9 | 79.2 | -3.4 | 3.75 | 46.8 / 0.047 |
| ff_wcs_m40c | 0.68 | 0.29 | 5.61 | 0.132 | 60.8 | 67.2 | 69.8 | 81.3 | -1.4 | 1.29 | 26.0 / 0.050 |
| ff_wcs_105c | 0.54 | 0.38 | 6.32 | 0.147 | 62.6 | 80.9 | 70.0 | 80.8 | 2.4 | 3.77 | 38.6 / 0.065 |
| ff_wcs_m40c_3v6 | -0.07 | 0.40 | 5.15 | 0.159 | 60.8 | 67.2 | 69.9 | 81.3 | -1.3 | 1.29 | 26.1 / 0.056 |

The rows at the crossings are those of the locked limits (startup within 1 %, every PM at least 45 degrees,
chop_offset within 100 uV) and two of our own: the threshold margin at least 2, and the supply bench's
typical converting bound (80 uA) and fast powered-down bound (1 uA) at every crossing. Every row holds but
startup, which misses at five crossings (doc/failures/startup-crossings-settling.md, pending row
crossed_startup_settling). The supply bench runs to the end at all twelve, ff_wcs_m40c_3v6 included. The
dvbe ratio has no row here. Its locked row is out of reach (doc/attempts/dvbe_ratio_1.md), and the crossings
give the same 1.3 % cold and 3.8 % hot.

### Runs

Each run was `signoff sim crossed/cold_trim_crossed.toml BENCH --corner LIST -j 2 --out FOLDER`, with the twelve
crossings or the part named, on 2026-12-20 (UTC):

| Figures | Bench and options | Folder | Time |
|---|---|---|---|
| startup, before | `startup`, start-up of commit 8fa2cb7 | /work/runs/startup_cross_base | 17:46 |
| startup, margin, start-up current | `startup` | /work/runs/cross_startup | 19:13 to 19:14 |
| PTAT, VBE, integrator and dump PM | `stability_ptat stability_vbe stability_int stability_dump` | /work/runs/cross_stab_final | 19:35 to 19:37 |
| supply | `supply` | /work/runs/cross_supply_final | 19:37 to 19:44 |
| chop_offset, cold crossings | `chop_offset --samples 0` | /work/runs/cross_chop_cold_final | 19:46 |
| chop_offset, hot crossings | `chop_offset --samples 0` | /work/runs/cross_chop_hot_final | 19:48 |
| dvbe | `dvbe --samples 0` | /work/runs/cross_dvbe_final | 19:48 |

## Locked corners

### Start-up on the drawn core

The startup row is judged on the drawn core, which is being redrawn for the mirror's DEM switches, so its
extracted netlist does not match the schematic in this tree. We ran it in a scratch worktree of commit 52b6cde
(before DEM, whose core differs only in the mirror's switches) after `make layout` there, with
spice/startup.spice copied in: `signoff sim signoff/cold_trim.toml startup --corner tt,slow,fast --out
/work/runs/startup_drawn` (2026-12-20 19:13 UTC). The column "before" is the same run with the start-up that
this one replaced (/work/runs/startup_drawn_base, 17:36 UTC). For the threshold margin, the mismatch samples
and the stability benches we also copied this tree's startup, stability and headroom decks there, with the DEM
sources taken out, and vbe_conv and steering. `make startup-mismatch` runs the mismatch samples here once the
core is redrawn.

| Corner | startup % (drawn) | before | startup % (schematic, DEM) | threshold margin | start-up current uA |
|---|---|---|---|---|---|
| tt | -0.004 | -0.004 | +0.022 | 6.32 | 0.133 |
| slow | +0.147 | +0.918 | -0.375 | 6.93 | 0.085 |
| fast | -0.020 | -0.062 | -0.066 | 6.23 | 0.185 |

Five mismatch samples at each corner, drawn core (`signoff sim signoff/cold_trim.toml startup --corner
tt,slow,fast --samples 5 --out /work/runs/startup_drawn_mm` in the scratch worktree, 19:13 UTC; the start-up
before, /work/runs/startup_drawn_old_mm, 18:56 UTC):

| Corner | startup %, samples 1 to 5 | threshold margin | startup % with the start-up before |
|---|---|---|---|
| tt | +0.015, -0.122, -0.079, -0.012, -0.001 | 5.76 to 7.19 | +0.043, -0.188, +0.043, -0.025, -0.031 |
| slow | +0.038, +0.170, -0.304, +0.153, +0.193 | 6.19 to 8.45 | +0.734, +0.934, +0.202, +0.940, +0.953 |
| fast | +0.189, -0.437, +0.463, -0.078, -0.056 | 5.73 to 6.86 | +0.176, -0.577, +0.545, -0.136, -0.126 |

The same samples on the schematic with DEM (`--schematic --samples 5 --out /work/runs/startup_sch_final`,
19:12 UTC) gave +0.058 to -0.039 % at tt, -0.212 to -0.415 % at slow and +0.041 to -0.310 % at fast.

### Other benches at the locked corners

| Corner | PTAT PM | VBE PM | integrator PM | dump PM | vdump - vcm, mV | supply converting / powered down uA | chop_offset uV |
|---|---|---|---|---|---|---|---|
| tt | 60.5 (59.1) | 74.6 | 68.6 | 80.3 | -17.4, +22.1 | 34.96 / 0.048 | -2.10 |
| slow | 64.1 (62.6) | 72.7 | 70.0 | 81.6 | -22.8, +17.8 | 25.83 / 0.039 | -1.40 |
| fast | 56.7 (55.3) | 73.8 | 66.7 | 78.8 | -12.4, +27.6 | 47.06 / 0.072 | +1.61 |

The schematic figures come from `signoff sim signoff/cold_trim.toml BENCH --corner tt,slow,fast --schematic
-j 2` with stability_ptat, stability_vbe, stability_int and stability_dump (/work/runs/stab_locked_final,
19:35 UTC), supply (/work/runs/supply_locked_final, 19:44 to 19:46 UTC) and chop_offset with `--samples 0`
(/work/runs/chop_locked_final, 19:46 UTC). On the drawn core in the scratch worktree
(/work/runs/drawn_final_benches, 19:48 to 19:50 UTC) every margin agreed with the schematic to 0.01 degrees
but the PTAT loop's, which is in parentheses. vdump - vcm is the same on both.
On the drawn core the supply bench gave 34.96, 25.83 and 47.06 uA converting and 0.048, 0.039 and
0.069 uA powered down (/work/runs/drawn_final_supply, 19:51 to 19:53 UTC).

## Steering cascodes (finding R20)

Each cascode is now biased from a unit diode that carries its own device's current (Iptat for the source,
Ibe/2 for the sink) plus about 0.3 V of rppd. Before, the bias came from a unit diode carrying the other
current and a wide diode, and the cascodes sat near triode. Vds - Vdsat in mV with bs = 0 (bs = 1 is within
10 mV), from `signoff sim signoff/cold_trim.toml headroom --corner tt,slow,fast --schematic` and `signoff sim
crossed/cold_trim_crossed.toml headroom --corner ss_105c_3v0`, before (/work/runs/r20_before and
r20_before_cross, 19:31 UTC) and after (/work/runs/r20_after and r20_after_cross, 19:34 UTC):

| Corner | source | XPC | sink | XNC | XPSI | XNSD |
|---|---|---|---|---|---|---|
| tt | 782 / 205 | 483 / 1063 | 683 / 221 | 49 / 514 | -161 / -161 | -701 / -701 |
| slow | 974 / 156 | 176 / 997 | 653 / 261 | 18 / 412 | -32 / -32 | -482 / -482 |
| fast | 493 / 265 | 788 / 1019 | 767 / 172 | 41 / 638 | -317 / -317 | -927 / -927 |
| ss_105c_3v0 | 600 / 257 | 60 / 404 | 839 / 175 | 59 / 724 | -371 / -371 | -391 / -391 |

The switches stay in triode (negative figures). XPSI is 32 mV short of saturation at slow, as before; it is
in series with the cascode, which now has 1 V to spare, so its saturating would not move the current. The two
added bias branches draw about 1 uA.

The sink now runs at about 0.5 V less Vds than before, further from the diodes in vbe_conv that it copies
(Vds = Vgs there), and the source at about 0.6 V less Vsd than before. In chop_offset's DC currents (`signoff sim
signoff/cold_trim.toml chop_offset --samples 0 --corner tt,slow,fast --schematic`, commit 8fa2cb7 in
/work/runs/chop_locked_base and this design in /work/runs/chop_locked_final, 19:46 to 19:54 UTC), Iptat moved
by -0.09, -0.13 and -0.04 % and Ibe by -0.06, -0.03 and -0.14 % at tt, slow and fast. The part that changes
with temperature moves the trimmed sweep of the model. Without mismatch (`signoff sim signoff/cold_trim.toml
model --corner tt,slow,fast --samples 0 --schematic`, commit 8fa2cb7 in /work/runs/model_base and this design
in /work/runs/model_new, 19:55 UTC), in C:

| Corner | trimmed max, min before | after | untrimmed before / after | trim code before / after |
|---|---|---|---|---|
| tt | +0.082, -0.095 | +0.144, -0.215 | -0.071 / -0.071 | 32 / 32 |
| slow | +0.689, -0.755 | +0.534, -0.583 | -1.549 / -1.549 | 40 / 40 |
| fast | +0.315, -0.413 | +0.631, -0.411 | +0.915 / +0.751 | 27 / 28 |

The start-up and the vbe_conv load left these figures unchanged to the last digit (the same bench with only
one of the three changes). The untrimmed step at fast is one count of the 4096-cycle reading (0.16 C), and the
trim code moved with it. We did not rerun the model with mismatch samples, the fit or a conversion.

## vbe_conv input pair (finding R21)

The load mirror XNL0, XNL1 went from w=4u l=100u to w=8u l=100u, and the second stage's XNS0 to XNS3 from
w=1u l=22u to w=2u l=22u to keep the mirror's Vgs. Twice the W/L lowers the load's Vgs by about 0.2 V, which
goes to the pair, and twice the area holds the load's share of the offset. From stability_vbe before
(/work/runs/r21_before and r21_before_cross, 19:24 UTC) and after (/work/runs/r21_after and r21_after_cross,
19:25 UTC), with `--schematic` at the locked corners:

| Corner | XPI0, XPI1 Vds - Vdsat, mV | input offset, uV | VBE loop PM |
|---|---|---|---|
| tt | 387, 391 / 549, 558 | -1.3 / +3.1 | 73.5 / 74.6 |
| slow | 564, 561 / 693, 698 | -5.8 / -1.2 | 69.8 / 72.7 |
| fast | 158, 169 / 369, 383 | +35.9 / +13.8 | 73.4 / 73.8 |
| ff_105c_3v0 | 158, 169 / 369, 382 | +34.0 / +13.2 | 73.4 / 73.8 |

Ibe did not move in the fourth digit. The input offset over ten mismatch samples at tt was 1.29 mV (1 sigma)
before and 1.14 mV after (`--samples 10`, /work/runs/r21_before_mm and r21_after_mm, 19:25 UTC).

## Open at the crossings

- The startup row misses 1 % at five crossings (above). An idealized hand-over of pg leaves up to 1.6 %, so
  the limit is the chopped amplifier's own power-up (doc/failures/startup-crossings-settling.md).
- No whole-circuit conversion was run for these changes, here or at the locked corners.
