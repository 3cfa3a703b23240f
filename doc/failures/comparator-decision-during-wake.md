# Start-up stopped at tt, -40 C, 3.6 V

The supply bench at the crossing tt_m40c_3v6 (crossed/cold_trim_crossed.toml) stopped with "Timestep too
small ... trouble with xdut.xcore.xqa1" at 18.8 us, during the wake, and a conversion there at 19.1 us. The VBIC instance named
there is a bystander, as in the note on the whole-circuit timestep.

## Cause

During the wake the comparator is enabled by en and clocked, while its inputs vcm and out rise from zero at
about 0.25 V/us (vcm_ref's 2 pF charged by one Iptat unit). With both inputs near the NMOS threshold the
StrongARM's tail carries almost nothing, so a decision that starts at the clock edge ends microseconds later,
in the middle of the clock phase. The latch and the SR latch then switch where the step is 60 ns instead of
being held short by the breakpoints, and Newton diverges as it did at the clock edges.

We found it in scratch runs of the whole macro at that crossing (the wake alone, 25 to 40 us, then the whole
supply bench):

- The failing run: no accepted solution before the stop lies more than 0.34 V outside the rails (d1 and d2 of
  the comparator, which float while the pair is off). The last steps were 50 to 60 ns long, with op falling.
- The same run with a 10 ns maximum step passed. clk had been high since 15 us, op fell from 3.36 V at
  18.8 us to 0 V at 19.4 us, and q rose at 19.2 us.
- The same run with the comparator enabled by the integrator's reset (rst_hb and rst_h on its en and enb
  pins) passed 40 us, and the whole supply bench at that crossing then ran to the end (27.7 uA converting,
  0.049 uA powered down).

The stop is sensitive to anything that moves the Newton iterates during the wake. Two clocked devices that
discharged d1 and d2 in the comparator moved it to 0.5 us, and reltol = 1e-3 or chgtol = 1e-13 moved it to
16.9 us at tt, 27 C.

## Fix

The comparator is enabled by the integrator's reset instead of en (instance XCMP in spice/cold_trim.spice), so
it idles with op and om precharged and q held low for the whole wake. Its first decision is then the one at the
edge that releases the reset, and it starts a few nanoseconds late, once the release has passed through the
logic and the level shifter. A 300 us scratch deck of the conversion at tt, 27 C (the wake and 24 cycles) took
the same 24 decisions with and without it, and the integrator's level at each edge moved by about 3 mV
throughout, which the reading removes with the level taken at the reset release. The clean-clone run of
2026-12-20 05:54 UTC converted at every locked corner with it.

Without the change, the supply bench at tt_m40c_3v6 stopped at 19.1 us with the breakpoints now in
benches/macro_rig.inc (2026-12-20 04:43 UTC).

With that line in a scratch copy of the tree, before the integrator's 0.5 pF on out, the supply bench ran to the
end at all eleven crossings of crossed/cold_trim_crossed.toml (`signoff sim crossed/cold_trim_crossed.toml
supply --corner C -j 1`, 2026-12-20, 04:12 to 04:42 UTC):

| Crossing | converting_ua | powerdown_ua |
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

A whole conversion at tt_m40c_3v6 with the change (`signoff sim crossed/cold_trim_crossed.toml conversion
--corner tt_m40c_3v6 -j 1`, started 2026-12-20 04:43 UTC) ran to the end: error_c = +0.002 C with 105 ones,
and bs stayed between -0.003 V and 1.349 V on its 1.32 V rail.
