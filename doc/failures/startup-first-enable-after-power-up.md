# Iptat 4 % low 20 us after the first enable that follows power-up at slow

At the slow corner (ss, wcs passives and HBT, 3.0 V, -40 C) Iptat was 2.6 % below its final value 20 us after
en on the drawn core, and 4.2 % below it in the whole circuit, when en rose some microseconds after the
supplies had come up from 0 V. The startup row allows 1 %. The startup bench had passed with +0.11 %, because
it started from ngspice's operating point with en low, a state that a cold die does not reach after power-up.

## Cause

The supply ramp leaves da, db and every node switched to them (ta, tb, sp, sn, i1, i5 and the mirror drains)
at about 0.55 V, and the amplifier's tail at about 0.58 V. The operating point has them at 0 V and 0.18 V. At
-40 C the npn13G2s drain those nodes only through sub-picoampere currents, and with en raised 300 us after the
ramp the loop still read -2.56 %. From that state the loop fell to about half its current once the kick ended
and climbed back at the amplifier's own pace.

The fall after the kick is there from every start. The kick pulls pg down beside the second stage, and while
it does the amplifier sees more than the final current and winds its second stage down. When the kick ends,
the second stage has to take over the kick's share, and at slow the loop needs about 4 us per e-fold to do so.
How deep the loop falls depends on the amplifier's state at en, so the charged diode side decided the
difference between passing and failing.

The startup bench now runs a second start with every supply and high control line ramped from 0 V in 5 us
and en 10 us later. Its figure is printed as iptat_err_ramp_pct and judged by the row startup_ramp, and the
startup row reads the worse of the two starts. Before any circuit change it read -2.58 % at slow on the drawn
core (+0.007 % at tt, -0.015 % at fast).

## Attempts

Each attempt was run on the startup bench at slow on the drawn core, with the mismatch samples of
`signoff sim ... --samples N` where given, on 2026-12-21 between 22:50 and 23:35 UTC. Attempts 2 and 3 were
scratch netlists outside the project.

1. XDA and XDB, two NMOS switches on enb, hold da and db at vss while en is low. The ramp start then read
   -0.21 % nominal, but -0.68 to +0.33 % over four mismatch samples, and the fifth stopped with 'timestep too
   small' at the end of the kick. With the diode side at 0 V the amplifier's tail is left at about 0.05 V,
   and the result is steep there. Started from the operating point with the tail set to 0, 0.05, 0.18, 0.4,
   0.8, 1.2 and 1.6 V, the loop read -1.02, -0.41, +0.11, +0.07, +0.03, +0.03 and -0.31 % at 20 us.
2. y shorted to gn while the kick is on, so that the second stage starts from its running level. This read
   -1.3 % from the operating point and -1.7 % from the ramp, and down to -2.7 % in mismatch samples.
3. The kick current, set by XRK. At half the current (312 kOhm) the loop read -1.5 and -3.4 % and at a
   quarter -3.7 and -4.0 %. At 110 kOhm six dice read -0.10 to +0.19 %, and at 78 kOhm +0.02 to +0.10 %.
   The stronger kick ends earlier, and the fall after it is 7 to 12 % deep at 5 us in place of 27 to 39 %.

## Fix

- ptat_core: XDA and XDB (1/0.45 NMOS, gate enb) empty the diode side while en is low, so every enable starts
  from the same state whatever the supply ramp or the last conversion left. They are drawn in the swap switch
  column beside the resistors, on short tracks. Off, each leaks about 23 pA at ff and 105 C, 16 ppm of the 1I
  branch.
- startup: XRK is 78 kOhm (150 um), which sets the kick at about 19 to 31 uA.
- startup: XCK, 0.25 pF of cap_cmim on kick, stretches the kick's release from about 40 to 130 ns at slow.
  With the stronger kick alone the dvbe bench at slow stopped with 'timestep too small' at the kick's release
  in 5 of 100 mismatch samples, one of them among the 30 that CI runs (3 of 100 before this change). With
  XCK it stopped in none. 0.5 pF also ran clean but widened the startup spread at slow to -0.61 % over 100
  samples, and 0.5 pF with 62 kOhm to -0.81 %.

## The stability benches' operating point

With the clamps and the stronger kick, stability_int and stability_dump gave no figure at tt on the drawn core
in the first CI run of this change. On these decks gmin and source stepping fail even from nodesets taken
from a converged solution, and ngspice's transient operating point, 300 us from zero bias, finds the point.
At its 100 ns step that transient stopped with 'timestep too small' in one held state (a singular matrix at a
QB diode's internal collector node). Removing either the clamps or the stronger kick in a scratch copy let it
run, and so did a 50 ns step. Both decks now step at 50 ns. They read the same phase margins as at 100 ns
at slow, at fast and at the twelve crossings on the schematics, and at tt the margins that 100 ns gave before
this change (68.6, 70.0 and 66.7 degrees for the integrator, 80.3, 81.6 and 78.8 for the dump buffer at tt,
slow and fast). The
operating point of these decks stays fragile in this way, and a change to the core or the start-up must be
checked on them at every corner.

## Figures

Startup, largest error from 20 us after en, from the operating point and from the ramp, before and after:

| Where | Before | After |
|---|---|---|
| tt, drawn core | +0.008 / +0.007 % | +0.072 / +0.072 % |
| slow, drawn core | +0.107 / -2.583 % | +0.060 / +0.077 % |
| fast, drawn core | -0.016 / -0.015 % | +0.047 / +0.047 % |
| slow, drawn core, ramp start, 100 samples | not run | 3 sigma -0.23 / +0.34 %, worst -0.50 %, no stall |
| crossings, schematics, worst | -0.264 / -0.243 % (ss_105c_3v0) | -0.196 / -0.195 % (ss_105c_3v0) |
| crossings, drawn core, worst | +0.059 / +0.482 % (ss_bcs_m40c) | +0.247 / +0.243 % (ss_bcs_105c) |
| ss_105c_3v0, schematics, 30 samples | 3 sigma -0.86 / +0.36 %, worst -0.73 %, one stall | 3 sigma -0.73 / +0.31 %, worst -0.63 %, no stall |
| whole circuit at slow, 20 us after en | -4.25 % | -0.16 % |

- The drawn-core crossings ran through a scratch copy of the crossed configuration that lists the drawn core,
  outside the project. The ss_105c_3v0 samples before this change read the operating-point start alone.
- The whole-circuit figures are the drop across R1A in a scratch deck on the supply bench's rig, against its
  value 39 us after en, before the conversion starts. Both runs stalled in the 2 us supply ramp and reran with
  the 1 us ramp (pending row conversion_ramp_stall), so en rose 14 us after the ramp.
- The runs are `signoff sim signoff/cold_trim.toml startup --corner tt,slow,fast --samples 5` and
  `signoff sim crossed/cold_trim_crossed.toml startup`, with `--samples 100` at slow and `--samples 30` at
  ss_105c_3v0 for the sampled rows, on 2026-12-21 between 22:40 and 23:50 UTC, with the circuits of commits
  76319b8 (before) and 34aee4a (after). The whole-circuit runs ended at 22:59 (before) and 23:53 UTC
  (after).

Unchanged where checked, on 2026-12-21 between 23:40 and 23:55 UTC with the circuit of 34aee4a: the PTAT
loop's phase margin (76.7 degrees at fast, drawn core), the supply current (39.2 uA converting at tt, 0.130 uA
powered down at fast), and the threshold margin at every corner and crossing. chop_offset at slow over 100
samples, with the clamps and the stronger kick, with and without a 0.5 pF XCK, reads a mean of -4.8 uV and a
sigma of 6.2 uV, against -4.7 and 5.2 uV before (23:04 to 23:10 UTC). The new devices reorder the mismatch
draws, so the 30 samples of CI are other dice than before. The error after trim at slow in run Q (+1.05 /
-1.22 C, 3 sigma of 30) moved from run L's (+0.96 / -1.29 C) with those draws: over 100 samples at slow
(`signoff sim signoff/cold_trim.toml model --corner slow --samples 100`, 2026-12-22 02:36 UTC) the model bench
reads +1.00 / -1.28 C on this circuit and +0.96 / -1.32 C on the circuit before it, with the corrected reading
at +0.37 / -0.32 and +0.39 / -0.28 C.

## Status

Closed. The diode side is empty at every enable, and every locked corner, crossing and sample that ran holds
the startup row and startup_ramp with room. ss_105c_3v0 stays the worst crossing, where the 3-sigma die reads
-0.73 %, within the row but outside the 0.5 % target.
