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
cascodes of R20, the vbe_conv load of R21 and the amplifier's 0.075 pF lift capacitor. PM is in degrees, the
Iptat error in %, currents in uA. The column "before" is the startup bench with the start-up that this one
replaced. The start-up current is the block's own, once started.

| Crossing | startup error % before | startup error % | threshold margin | start-up uA | PTAT PM | VBE PM | integrator PM | dump PM | chop_offset uV | dvbe ratio % | supply converting / powered down uA |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_105c_3v0 | 0.34 | 1.54 | 7.52 | 0.109 | 64.9 | 83.4 | 70.2 | 81.1 | -3.0 | 3.77 | 38.4 / 0.043 |
| ff_m40c_3v6 | 2.15 | 2.08 | 5.38 | 0.173 | 53.9 | 64.1 | 66.6 | 79.4 | -1.4 | 1.26 | 31.8 / 0.054 |
| ff_105c_3v0 | 2.62 | 0.49 | 7.27 | 0.142 | 55.8 | 73.8 | 66.4 | 78.8 | 0.6 | 3.74 | 46.8 / 0.054 |
| tt_m40c_3v0 | 0.24 | 0.11 | 6.74 | 0.099 | 58.8 | 68.7 | 68.2 | 80.6 | -1.5 | 1.27 | 28.4 / 0.040 |
| tt_105c_3v0 | 2.69 | 1.60 | 7.39 | 0.124 | 60.6 | 78.8 | 68.4 | 80.0 | -2.3 | 3.76 | 42.2 / 0.046 |
| tt_m40c_3v6 | 1.34 | 1.35 | 5.51 | 0.148 | 58.7 | 68.7 | 68.6 | 80.6 | -1.3 | 1.27 | 28.6 / 0.051 |
| tt_105c_3v6 | 0.47 | 0.22 | 6.31 | 0.162 | 60.6 | 78.8 | 68.7 | 80.0 | -1.8 | 3.76 | 42.4 / 0.059 |
| ss_bcs_m40c | 0.29 | 0.48 | 6.53 | 0.116 | 57.3 | 67.9 | 66.8 | 79.8 | -1.4 | 1.26 | 31.5 / 0.042 |
| ss_bcs_105c | 2.95 | 1.06 | 7.30 | 0.140 | 59.1 | 76.1 | 66.9 | 79.2 | -3.4 | 3.75 | 46.8 / 0.047 |
| ff_wcs_m40c | 0.68 | 0.52 | 5.61 | 0.132 | 59.9 | 67.2 | 69.8 | 81.3 | -1.4 | 1.29 | 26.0 / 0.050 |
| ff_wcs_105c | 0.54 | 0.24 | 6.32 | 0.147 | 61.7 | 80.9 | 70.0 | 80.8 | 2.4 | 3.77 | 38.6 / 0.064 |
| ff_wcs_m40c_3v6 | -0.07 | 0.57 | 5.15 | 0.159 | 59.9 | 67.2 | 69.9 | 81.3 | -1.3 | 1.29 | 26.1 / 0.056 |

The rows at the crossings are those of the locked limits (startup within 1 %, every PM at least 45 degrees,
chop_offset within 100 uV) and two of our own: the threshold margin at least 2, and the supply bench's
typical converting bound (80 uA) and fast powered-down bound (1 uA) at every crossing. Every row holds but
startup, which misses at five crossings (doc/failures/startup-crossings-settling.md, pending row
crossed_startup_settling). The supply bench runs to the end at all twelve, ff_wcs_m40c_3v6 included. The
dvbe ratio has no row here. Its locked row is out of reach (doc/attempts/dvbe_ratio_1.md), and the crossings
give the same 1.3 % cold and 3.8 % hot.

### Runs

Each run was `signoff sim crossed/cold_trim_crossed.toml BENCH --corner LIST -j 2`, with the twelve crossings,
on 2026-12-20 (UTC):

| Figures | Bench and options | Time |
|---|---|---|
| startup, before | `startup`, start-up of commit 8fa2cb7 | 17:46 |
| startup, margin, start-up current, PTAT PM | `startup stability_ptat` | 20:06 to 20:07 |
| chop_offset | `chop_offset --samples 0` | 20:07 to 20:08 |
| supply | `supply` | 20:08 to 20:15 |
| VBE, integrator and dump PM | `stability_vbe stability_int stability_dump` | 19:35 to 19:37 |
| dvbe | `dvbe --samples 0` | 19:48 |

The VBE, integrator and dump figures and dvbe were run before the lift capacitor was halved, which changes
the PTAT amplifier's power-up and nothing in their loops or operating points.

## Locked corners

### Start-up on the drawn core

The startup row is judged on the drawn core with the mirror's DEM pairs. The figures come from
`signoff run signoff/cold_trim.toml -j 6` (run F, 2026-12-20 20:06 UTC, the row's own run), and the mismatch
samples from `make startup-mismatch` (20:47 UTC). The column "before" is the start-up that this one replaced,
on the drawn core before DEM (run D).

| Corner | startup % | before | threshold margin | start-up current uA |
|---|---|---|---|---|
| tt | -0.045 | -0.003 | 6.32 | 0.133 |
| slow | +0.260 | +0.918 | 6.93 | 0.085 |
| fast | -0.135 | -0.062 | 6.23 | 0.185 |

| Corner | startup %, samples 1 to 5 | threshold margin |
|---|---|---|
| tt | -0.011, -0.169, -0.061, -0.067, -0.041 | 5.85 to 7.62 |
| slow | +0.218, +0.218, +0.046, +0.214, +0.101 | 6.26 to 8.70 |
| fast | -0.008, -0.617, +0.137, -0.117, +0.224 | 5.82 to 7.28 |

With the 0.15 pF lift capacitor of before, the new start-up read +0.56 % at slow on this core, and the
mirror's drain wiring was the cause (doc/failures/startup-drawn-dem-core.md). One fast sample reads -0.62 %,
so a 3-sigma die at fast settles to about 1 % in 20 us. The settling after the hand-over is the PTAT loop's
own, as at the crossings below.

### Other benches at the locked corners

From run F, on the drawn core:

| Corner | PTAT PM | VBE PM | integrator PM | dump PM | chop_offset uV, 3 sigma of 30 | supply uA |
|---|---|---|---|---|---|---|
| tt | 58.3 | 74.6 | 68.6 | 80.3 | -21.3 to +12.5 | 34.96 converting |
| slow | 61.7 | 72.7 | 70.0 | 81.6 | -22.0 to +13.0 | |
| fast | 54.4 | 73.8 | 66.7 | 78.8 | -15.6 to +16.6 | 0.070 powered down |

vdump - vcm is -17.4 and +22.1 mV at tt, -22.8 and +17.8 mV at slow and -12.4 and +27.6 mV at fast, with the
Ibe/2 sink and the Iptat source on vdump (`signoff sim signoff/cold_trim.toml stability_dump --corner
tt,slow,fast --schematic`, 19:35 UTC).

## Steering cascodes (finding R20)

Each cascode is now biased from a unit diode that carries its own device's current (Iptat for the source,
Ibe/2 for the sink) plus about 0.3 V of rppd. Before, the bias came from a unit diode carrying the other
current and a wide diode, and the cascodes sat near triode. Vds - Vdsat in mV with bs = 0 (bs = 1 is within
10 mV), from `signoff sim signoff/cold_trim.toml headroom --corner tt,slow,fast --schematic` and `signoff sim
crossed/cold_trim_crossed.toml headroom --corner ss_105c_3v0`, before (19:31 UTC) and after (19:34 UTC):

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
signoff/cold_trim.toml chop_offset --samples 0 --corner tt,slow,fast --schematic`, commit 8fa2cb7 and this
design, 19:46 to 19:54 UTC), Iptat moved
by -0.09, -0.13 and -0.04 % and Ibe by -0.06, -0.03 and -0.14 % at tt, slow and fast. The part that changes
with temperature moves the trimmed sweep of the model. Without mismatch (`signoff sim signoff/cold_trim.toml
model --corner tt,slow,fast --samples 0 --schematic`, commit 8fa2cb7 and this design, 19:55 UTC), in C:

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
(19:24 UTC) and after (19:25 UTC), with `--schematic` at the locked corners:

| Corner | XPI0, XPI1 Vds - Vdsat, mV | input offset, uV | VBE loop PM |
|---|---|---|---|
| tt | 387, 391 / 549, 558 | -1.3 / +3.1 | 73.5 / 74.6 |
| slow | 564, 561 / 693, 698 | -5.8 / -1.2 | 69.8 / 72.7 |
| fast | 158, 169 / 369, 383 | +35.9 / +13.8 | 73.4 / 73.8 |
| ff_105c_3v0 | 158, 169 / 369, 382 | +34.0 / +13.2 | 73.4 / 73.8 |

Ibe did not move in the fourth digit. The input offset over ten mismatch samples at tt was 1.29 mV (1 sigma)
before and 1.14 mV after (`--samples 10`, 19:25 UTC).

## Open at the crossings

- The startup row misses 1 % at five crossings (above). An idealized hand-over of pg leaves up to 1.6 %, so
  the limit is the chopped amplifier's own power-up (doc/failures/startup-crossings-settling.md).
- No whole-circuit conversion was run at the crossings. The five conversions of run F are at the locked
  corners.
