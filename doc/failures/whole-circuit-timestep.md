# Whole-circuit transient stopped with 'timestep too small'

The first whole-circuit runs stopped with ngspice's "Timestep too small ... trouble with xdut.xcore.xqa1" after
15 to 400 us of the 2620 us conversion. The VBIC instance named there was a bystander.

## Cause

- At a clock edge one time step took the clock buffer, the clock level shifter, the comparator and its SR latch
  through their switching at once. Newton's first iterate left the comparator nodes between -11 and +51 V, the
  steering switch gates at +-23 V, and nodes of vcm_ref and the chopped amplifier far beyond the rails. PSP then
  took the logarithm of a negative number and returned NaN. This was seen with two small LD_PRELOAD probes that
  logged the PSP evaluations and the failing log() call (scratch tools, not committed).
- ngspice 45 retries a failed step from the diverged iterate, and the OSDI models read their voltages from it, so
  every retry saw NaN until the step reached 1e-18 s. The VBIC convergence test was merely the first to notice.

## Fix

- The whole-circuit benches (benches/macro_rig.inc) add pulse sources whose corners put breakpoints in the
  6.4 ns after each clock edge, so the step stays short while the switching settles. Nothing inside the macro
  changed for this, and shorter steps only add accuracy: two forms of the breakpoints gave the same count.
  The first form put a breakpoint every 0.2 ns and cost about 200 time points per edge. Every 0.8 ns is
  enough, because the truncation error holds the step near 20 ps there anyway (doc/cpu_time.md, attempts).
  Without any breakpoints a run at tt stopped at the edge at 85 us.
- Every npn13G2 has `selft=0`. With self-heating on, the powered-down operating point printed "temperature
  limiting function received NaN" and often failed. A unit carries at most 1.3 uA, about 10 mK of rise.

With the step control, full conversions at tt 27 C and at the fast corner ran to the end (131 and 160 ones).

## Start-up at tt, -40 C

A second path appeared during start-up at tt, -40 C, where the run stopped at 34.2 us while vbe_conv was
starting. The PTAT source's cascode bias comes from nb, which rises only after vbe_conv starts, so the steering's cascode
source nodes float while nb is still low, and PSP's charge model drove them
to -8.5 V and +8 V in accepted solutions. Deriving both cascode biases from pg moved the failure to 31.3 us
and made the powered-down operating point at tt, 27 C fail, so that change was taken back.

Two changes remove it:

- The whole-circuit benches ramp the supplies from zero and run with uic, so the run starts from the all-off
  state and needs no powered-down operating point. A 60 us run at tt, -40 C then went past the start-up.
- The steering has 150 fF of cap_cmim on both cascode source nodes, so the channel charge of the large unit
  devices cannot drive them far while their cascodes are still off. Without it the slow corner stopped at
  25.0 us during start-up; with it a 60 us run at slow went past the start-up.

With these changes the sign-off run of 2026-12-19 22:11 UTC finished every whole-circuit conversion (tt at -40,
27 and 105 C, slow and fast) and both supply runs. In the same run 6 of the 90 chop_offset runs, which also
start from the powered-down state and hold the steering, stopped at their operating point after the 150 fF was
added. That bench now ramps its supply from zero and runs with uic as well, and its 90 runs then finished
(signoff sim at slow, tt and fast, 22:38 UTC).
