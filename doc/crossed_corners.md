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
  startup also prints the threshold sink and its margin, an Iptat unit over the sink once started.
- stability_vbe: one vbe_conv on a real ptat_core and startup, so Iptat follows the rppd and hbt corners.
  The two injections run one after the other at one operating point.
- stability_int: the integrator with the real vcm_ref, steering and comparator, Iptat from a real core, nb
  from a real vbe_conv at trim code 32, and the top's wire loads. bs and the comparator clock are held in
  each of their four states, and the figure is the smallest margin.
- stability_dump: vcm_ref's dump buffer as a follower, its loop broken at the inverting gate (fb), with the
  same macro around it. bs is held in both states, which puts either the Iptat source or the Ibe/2 sink on
  vdump. It also prints vdump - vcm in both states.
- chop_offset and dvbe run without mismatch samples. supply is the whole circuit's wake, 16 cycles and
  power-down.

The held-state AC benches take a DC path of 200 kOhm from out to sum, so the integrator finds an operating
point with the steering held. Its corner with the 20 pF feedback cap is near 40 kHz.

## Results at the crossings

Figures are from the schematics. PM is in degrees, Iptat error in %, supply in uA. "op failed" means
ngspice found no operating point, and "stalled" that the transient stopped with 'timestep too small'.

| Crossing | startup error | threshold margin | PTAT PM | VBE PM | integrator PM | dump PM | chop_offset uV | dvbe ratio % | supply converting / powered down |
|---|---|---|---|---|---|---|---|---|---|
| ss_105c_3v0 | 0.009 | 6.18 | 67.6 | 83.2 | 70.2 | 81.1 | 4.7 | 3.77 | 37.4 / 0.041 |
| ff_m40c_3v6 | 0.004 | 1.53 | 58.5 | 61.2 | 66.8 | 79.4 | 6.7 | 1.26 | stalled at 18.3 us |
| ff_105c_3v0 | 0.008 | 6.07 | 59.9 | 73.4 | 66.4 | 78.8 | 10.4 | 3.74 | 45.7 / 0.052 |
| tt_m40c_3v0 | -0.002 | 2.38 | 62.7 | 65.9 | op failed | op failed | 4.1 | 1.27 | 27.5 / 0.038 |
| tt_105c_3v0 | -0.023 | 6.13 | 64.0 | 78.5 | 68.4 | 80.0 | 6.3 | 3.76 | 41.1 / 0.044 |
| tt_m40c_3v6 | -0.023 | 1.58 | 62.7 | 65.8 | 68.7 | 80.6 | 5.9 | 1.27 | stalled at 19.1 us |
| tt_105c_3v6 | 0.001 | 4.14 | 64.0 | 78.5 | 68.7 | 80.0 | 8.6 | 3.76 | stalled at 19.1 us |
| ss_bcs_m40c | 0.003 | 2.38 | 61.7 | 65.9 | op failed | op failed | 4.7 | 1.26 | stalled at 0.61 us |
| ss_bcs_105c | -0.007 | 6.11 | 63.1 | 75.7 | 67.2 | 79.2 | 5.8 | 3.75 | 45.6 / 0.045 |
| ff_wcs_m40c | -0.040 | 1.52 | 63.4 | 62.8 | 69.8 | 81.3 | 5.4 | 1.29 | stalled at 19.3 us |
| ff_wcs_105c | -0.002 | 4.03 | 64.7 | 80.7 | 69.9 | 80.8 | 12.5 | 3.77 | 37.6 / 0.061 |
| ff_wcs_m40c_3v6 | 0.387 | 1.25 | 63.4 | 62.8 | 69.9 | 81.3 | not run | not run | stalled at 18.4 us |

The rows at the crossings are those of the locked limits (startup within 1 %, every PM at least 45 degrees,
chop_offset within 100 uV) and two of our own: the threshold margin at least 2, and the supply bench's
typical converting bound (80 uA) and fast powered-down bound (1 uA) at every crossing. The dvbe ratio has
no row here. Its locked row is out of reach (doc/attempts/dvbe_ratio_1.md), and the crossings give the same
1.3 % cold and 3.8 % hot.

The dump buffer's vdump - vcm is -12 to -21 mV with the Ibe/2 sink on vdump and +18 to +28 mV with the Iptat
source there. The 40 mV between the two states is taken up by the steering's cascodes.

### Runs

Every run used `signoff sim crossed/cold_trim_crossed.toml BENCH --corner LIST --out build/cross/NAME -j 2`
or `make crossed JOBS=2`, on 2026-12-20 (UTC):

| Figures | Run |
|---|---|
| startup | `startup`, 03:19, build/cross/start_old |
| PTAT, integrator and dump PM | `make crossed JOBS=2`, 03:35 to 04:27, build/cross/crossed/run |
| VBE PM | the same run; ss_bcs_m40c and tt_m40c_3v0 again at 04:29, build/cross/cold_retry |
| chop_offset, dvbe | `chop_offset dvbe --samples 0`, 03:00 to 03:08, build/cross/base_cd; ff_wcs_m40c_3v6 was added later and has no chop_offset or dvbe run in the final design |
| supply | `supply`, 04:41 to 05:02, build/cross/final_supply |

The `make crossed` run and the VBE retry used the start-up block with a halved threshold sink, which was
taken back afterwards (see below). That sink has no path to pg but the kick device, which is off once
started, and the VBE margin at tt_m40c_3v0 read 65.86 degrees with either sink. The startup, chop_offset,
dvbe and supply figures are from the design as committed.

## Locked corners with these benches

The same benches at the locked corners, through a copy of signoff/cold_trim.toml that adds stability_dump
(`signoff sim COPY startup stability_ptat stability_vbe stability_int stability_dump --corner tt,slow,fast
--out build/cross/final_locked -j 1`, 2026-12-20 04:45 UTC):

| Corner | startup error % | threshold margin | PTAT PM | VBE PM | integrator PM, crossover | dump PM | vdump - vcm, mV |
|---|---|---|---|---|---|---|---|
| tt | 0.001 | 3.11 | 63.3 | 73.5 | 68.6, 8.5 to 8.9 MHz | 80.3 | -17.3, +22.0 |
| slow | -0.014 | 2.44 | 66.4 | 69.8 | 70.3, 3.8 to 7.2 MHz | 81.6 | -39.6, +17.7 |
| fast | 0.003 | 4.10 | 59.9 | 73.4 | 66.7, 10.2 to 10.7 MHz | 78.8 | -12.4, +27.5 |

The supply bench at the locked corners runs to the end with the committed design (`signoff sim
signoff/cold_trim.toml supply --corner tt,slow,fast --out build/cross/final_supply_locked -j 3`, 05:05 UTC):
34.0, 25.0 and 45.9 uA converting and 0.045, 0.037 and 0.068 uA powered down at tt, slow and fast.

At slow the AC benches with the whole modulator reach their operating point through ngspice's transient
fallback. Before the 0.5 pF on the integrator's out, the integrator crossed over near 25 MHz at tt with
41.3 degrees (doc/failures/integrator-margin-real-load.md). The dump offset at slow is -39.6 mV with the
Ibe/2 sink on vdump, past the 30 mV that the buffer was sized for.

## Open at the crossings

- stability_int and stability_dump found no operating point at tt_m40c_3v0 and ss_bcs_m40c in the runs of
  the table, which were made before the 10 GOhm shunt of those two decks. Gmin and source stepping failed,
  and ngspice's transient fallback stopped with 'timestep too small' after the PSP models returned NaN on the
  steering's gates. With the committed decks both points run (`signoff sim crossed/cold_trim_crossed.toml
  stability_int` and `stability_dump` at each of the two crossings, 2026-12-20 08:43 UTC): integrator 68.4
  and 67.5 degrees, dump buffer 80.6 and 79.8 degrees at tt_m40c_3v0 and ss_bcs_m40c.
- The start-up threshold margin is 1.25 at ff_wcs_m40c_3v6 and 1.5 to 1.6 at ff_m40c_3v6, tt_m40c_3v6 and
  ff_wcs_m40c, under our row of 2. The startup row holds there (0.39 % at ff_wcs_m40c_3v6). A stack of ten
  devices halved the sink and gave a margin of 2.49, but the chop_offset start-up transient then stalled
  at 4.1 us at tt_m40c_3v0 and ss_bcs_m40c ('timestep too small' on xcore.xqa1), so that change was taken
  back.
- The supply bench stalls at ff_wcs_m40c_3v6 with the comparator enabled by the integrator's release (below).
  The stall is at 0.45 us, in the 2 us supply ramp, and names xcore.xqa1. The node that diverges is an
  inner node of the start-up block's threshold stack, at 11.2 V while avdd is at 0.8 V
  (doc/failures/startup-stack-floating-node.md). A 5 us ramp, or one long device in place of the stack,
  passes this point, but the long device moved the startup row at slow past 1 %, so neither was taken.

## Supply bench with the comparator enabled by the release

Before the comparator was enabled by the integrator's release instead of en (finding R17,
doc/failures/comparator-decision-during-wake.md), the supply bench stalled during the wake at 6 of the 12
crossings. With that change, and otherwise the committed circuits and benches, it ran to the end at 11 of
them (`signoff sim crossed/cold_trim_crossed.toml supply --corner NAME`, one run each, 2026-12-20 05:11 to
05:40 UTC, schematics):

| Crossing | converting | powered down |
|---|---|---|
| ss_105c_3v0 | 37.4 uA | 0.041 uA |
| ff_m40c_3v6 | 30.8 uA | 0.052 uA |
| ff_105c_3v0 | 45.7 uA | 0.052 uA |
| tt_m40c_3v0 | 27.5 uA | 0.038 uA |
| tt_105c_3v0 | 41.1 uA | 0.044 uA |
| tt_m40c_3v6 | 27.7 uA | 0.049 uA |
| tt_105c_3v6 | 41.3 uA | 0.057 uA |
| ss_bcs_m40c | 30.5 uA | 0.040 uA |
| ss_bcs_105c | 45.6 uA | 0.045 uA |
| ff_wcs_m40c | 25.2 uA | 0.048 uA |
| ff_wcs_105c | 37.6 uA | 0.061 uA |
| ff_wcs_m40c_3v6 | stalled at 0.45 us | |

The earlier history of the stall, before that change, follows.

- The supply bench stalls during start-up at some cold crossings (6 of 12: ff_m40c_3v6, tt_m40c_3v6, tt_105c_3v6, ss_bcs_m40c, ff_wcs_m40c and ff_wcs_m40c_3v6, each with 'timestep too small' naming xcore.xqa1), as in the design
  review's finding on whole-circuit start-up. The stall moves between crossings with small changes of the
  start-up path. Before the integrator's 0.5 pF on out it stalled at tt_m40c_3v6 and ff_wcs_m40c only
  (build/cross/base_supply, 03:00 to 03:34). With the halved sink it moved from tt_m40c_3v6 to
  ff_m40c_3v6, and a run at tt_105c_3v6 without the 0.5 pF ran to the end (41.3 uA) where the committed
  design stalls at 19.1 us. The cap is therefore one of the changes that move the stall, though no node of
  the integrator is named in the stop.
