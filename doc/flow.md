# OpenROAD flow of ct_control

ct_control is synthesised, placed and routed by the stock OpenROAD-flow-scripts (ORFS) on the ihp-sg13g2
platform, as installed in `$FLOW_HOME`. `flow/run.py` runs the whole flow into build/flow with two threads,
then times the routed block one corner at a time and prints the figures that the flow rows of the
specification read. `make flow` runs it, and so does the `flow` bench of signoff/cold_trim.toml.

## Settings

The configuration is flow/config.mk. Every setting that differs from the platform's default is listed here.

| Setting | Value | Why |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog (enum type, always_ff) |
| CORNERS | slow fast | repair sees both corners, not the typical one alone |
| SLOW_LIB_FILES, FAST_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C | the platform's own slow and fast Liberty |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.1 ns | repair aims a little above zero, so one-corner timing after the route stays positive |
| DIE_AREA, CORE_AREA | 150 x 150 um, core 109.4 x 105.8 um on the row grid | the platform's power ring needs a core of about 100 um, 20 um inside the die |
| PLACE_DENSITY | 0.6 | the cells fill 49 % of the core, and the placer raises a target below its minimum of 0.51 with a warning |
| MAKE_TRACKS | flow/make_tracks.tcl, pitch 0.48 um in x and 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | flow/fastroute.tcl, layer adjustment 0.3 on Metal2 to Metal5 | with the tracks above, routing takes a third of the time |
| CTS_CLUSTER_SIZE | 8 | Liberty's fanout limit of 8 binds the tree's leaves too |
| CTS_BUF_DISTANCE | 100 um | the same limit at the root |
| SKIP_CTS_REPAIR_TIMING | 1 | timing is repaired in POST_CTS_TCL instead |
| POST_CTS_TCL | flow/post_cts.tcl | marks the tree as built, sources the SDC again, then repair_timing_helper and detailed_placement |
| CT_CONTROL_SDC | flow/constraint.sdc | ORFS unsets SDC_FILE before the POST_CTS hook, so the path travels under this name |
| FILL_CELLS | sg13g2_fill_1 sg13g2_fill_2 | decap cells break rule M1.b |
| OR_SEED | 1 | the detailed router's seed is fixed |

Yosys's abc hangs under a long TMPDIR, so the script runs the flow with TMPDIR=/tmp.

## Constraints

flow/constraint.sdc sets clk to 10 us (100 kHz), a clock uncertainty of 0.2 ns for setup and 0.05 ns for
hold, and a 5 % derate on cells and nets (0.95 early, 1.05 late). Every input is driven by sg13g2_buf_4 and
every output carries 10 fF. Port delays count from the registers' mean clock arrival once the tree is built
(`at_mean_arrival` from /opt/signoff/sdc.tcl), and from the ideal clock before it.

| Ports | Min | Max | Source or sink |
|---|---|---|---|
| rst_n, start, long_conv, test_mode, test_swap, test_chop, test_vbe, test_dem | 0.2 ns | 3000 ns | the 1.2 V logic, on clk |
| bs | 2 ns | 1000 ns | the comparator's latch through level_down, which has about 4 ns of RC at its input |
| en, rst_int, chop, swap, test_en, vbe_sel, dem, done, count | 0 ns | 3000 ns | level_up ahead of the analog blocks, and the 1.2 V logic |

rst_n has the same budget as the other controls, so its recovery and removal checks are timed.

## Timing after the route

The script reads 6_final.odb and the flow's own extraction (6_final.spef, from the platform's OpenRCX rules)
in one openroad session per corner, with only that corner's Liberty loaded. The SPEF's capacitance is
scaled by 1.12 at slow and by 0.88 at fast. The session sources the SDC with the tree marked as built,
propagates the clock, times on-chip variation with recovery and removal checks, and reads the SPEF again
because the SDC's loads reach the reduced nets only then. The same session counts unplaced cells and
signal nets with two or more pins and no wire.

`violations` is the sum of the detailed router's final DRC count, the nets of its final antenna check
(both from 5_2_route.json, checked against 5_route_drc.rpt), the unplaced cells and the unrouted nets. A
missing or unreadable report, a failed stage or an unconstrained slack stops the script with a non-zero
exit.

## Results

The figures come from `make flow`, started 2026-12-21 01:36 UTC on the RTL and constraints of commit
dcbbd7d, which add the test-mode inputs test_chop and test_vbe and the output vbe_sel. It took 4 min 25 s of wall time,
of which the flow's stages took 206 s (the detailed router 152 s). Other jobs kept the machine's load
average near 13 on 8 cores during the run, and the previous run on commit c43c540 took 1 min 18 s. The flow
bench of run I, `.ci/run` on a clean clone of commit 24eefb0 (2026-12-21 03:12 UTC), gave the same violations
and slacks to the printed digit.

| Figure | Slow | Fast | Row |
|---|---|---|---|
| violations | 0 | | flow_violations, at most 0 |
| setup slack | 6997.079 ns | 6998.739 ns | flow_setup_slack, at least 0 |
| hold slack | 0.329 ns | 0.107 ns | flow_hold_slack, at least 0 |

- The block has 436 cells (fill cells aside) with 41 flip-flops, a cell area of 5723 um² and a core of
  11583 um². On commit c43c540 it had 416 cells and 5525 um², and before the DEM 272 cells and 3917 um²
  (commit a3bdfc1). Of the 20 cells added with the test-mode inputs, 7 are dummy loads of the clock tree.
- The setup slack is set by the 3 us port budgets. The longest register-to-register path at slow is
  3.62 ns (from cycle[1] into dem[1], through the slot decode), so the clock is far from binding. This
  path and the tree's latency below come from a separate OpenROAD session on the same result, set up as
  the script's.
- The worst hold slack is on the output dem[4] at fast, against its 0 ns minimum output delay.
- The clock tree has 9 sg13g2_buf_4 and 7 dummy loads (sg13g2_inv_1) for 41 sinks, with a latency of
  0.44 to 0.45 ns at slow.
- The detailed router needed four iterations (207, 75, 78 and 0 violations), and repair_timing after the
  tree found no setup or hold violation.

Every part of the stock flow worked as installed. The GDS of that run (6_final.gds) was checked once by
hand with the kit's KLayout deck, `run_drc.py --mp=1 --disable_extra_rules --no_density`, started
2026-12-21 01:42 UTC, which reported no violation in 42 s. The script does not run that check.

## Not covered

- No typical corner is timed, and the flow's own IR-drop report is not read.
- The kit's density rules and its extra rules were not run on the GDS, and no LVS was run.
- The routed netlist is not simulated, and no equivalence check ties it to the RTL.
- The figures cover the block alone. Its placement in the macro and the wires to the level shifters are not
  modelled beyond the port budgets above.
