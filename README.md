# cold-trim

cold-trim is a BJT smart temperature sensor macro for IHP SG13G2. Two equal npn13G2 diodes biased 1:5 give
ΔVBE, a chopped loop turns it into Iptat = ΔVBE/R1, a second loop turns a third diode's VBE into Ibe = VBE/R2,
and a first-order current-mode sigma-delta balances the two, so the bitstream mean is
μ = αΔVBE/(VBE + αΔVBE) with α = R2/R1 = 15. The macro runs from 3.0 to 3.6 V, wakes for each reading, and
returns its bitstream to the 1.2 V logic, where ct_control sequences the conversion and counts the ones. The
1:5 mirror of the core is six pairs of units, and ct_control moves the 1I branch from pair to pair through every
chop and swap quarter (dynamic element matching), so the mirror's mismatch cancels in the count. It is
trimmed once, from the tester's ΔVBE reading, by a 6-bit rppd ladder of 0.212 C per code. At the same
insertion the tester reads Q3's VBE at the test pins, and the host can store two constants beside the code
that correct the reading for the spread of VBE at every temperature (doc/datasheet.md, "Corrected reading").

```
          chop, swap ──────────┬──────────────────────┐
                               v                      v
 en ──> startup ──> ptat_core (QA QB, R1a R1b, 1:5 mirror in six DEM pairs, swap) <── chop_amp
                      │ Iptat copies (pg)    │ da db ──> test_mux ──> dvbe_p dvbe_n
                      v                      │
 trim[5:0] ──> trim_ladder ── vbe_conv (Q3, R2) ── Ibe copy (nb, NMOS sink); Q3's vbe ──> test_mux
                                             │
                      ┌── steering <── q, qb ┤
                      v                      │
                  integrator (cap_cmim) ──> comparator (StrongARM, SR latch) ──> level_down ──> bs (1.2 V)
 en chop swap dem rst_int clk test_en vbe_sel trim ──> level_up (1.2 V to avdd) ──> every control line
```

## Results

The PTAT core with its chopped amplifier is drawn (doc/layout.md). Every row that holds the core simulates its
extracted layout, and every other block is simulated from its schematic with estimated wire loads. The trimmed
error comes from the real-number model (doc/model.md), whose parameters come from block runs at the same corner
and mismatch sample. The figures come from run Q: `.ci/run` on a clean clone of commit a6a2b03 with an empty
HOME, started 2026-12-22 01:18 UTC on 8 cores, 37 minutes with no other run beside it. Its
`signoff run signoff/cold_trim.toml` ended SIGNOFF OPEN with every row met but dvbe_ratio, which is recorded
as out of reach, and its `signoff run signoff/ptat_core.toml` ended SIGNOFF PASS.
In the Source column, "transistors" is the extracted core with the other blocks' schematics.
doc/datasheet.md gives the figures with their sources and conditions.

| Row | Limit | Result | Where | Source |
|---|---|---|---|---|
| reading_typical | ±2 C | -0.025, -0.077 C | tt at -40, 105 C | transistors |
| reading_typical_27 | ±2 C | -0.028 C | tt at 27 C | transistors |
| reading_corners | ±6 C | -0.87 C (slow), -0.03 C (tt), +1.36 C (fast) | every corner | transistors |
| model_agreement | ±0.5 C | +0.022 C (and +0.017 C at tt, 105 C, outside the row) | worst at fast | model and transistors |
| trimmed_error_high, _low | ±2.0 C | +1.05 C (slow), -1.22 C (slow) (3 sigma, 30 samples) | every corner | model |
| trimmed_error stretch rows | ±1.0 C | +1.05 and -1.22 C at slow, missed (printed, not gating) | slow | model |
| corrected_error stretch rows | ±1.0 C | +0.33 C (slow), -0.35 C (fast) (3 sigma, 30 samples) | every corner | model |
| dvbe_ratio | ±0.4 % | 3.85 % (3 sigma, 30 samples), unmet, out of reach | worst at fast | extracted core |
| chop_offset | ±100 uV | -23.2 uV (3 sigma, 30 samples) | worst at slow | extracted core |
| startup, startup_ramp | ±1 % | +0.077 %, the largest error from 20 us after en, from the supply-ramp start | worst at slow | transistors |
| supply_converting | ≤ 80 uA | 39.2 uA | tt | transistors |
| supply_powerdown | ≤ 1 uA | 0.130 uA, clock running | fast | transistors |
| ptat_loop_pm_phase0, phase1 | ≥ 45 deg | 76.7 deg | worst at fast | transistors |
| vbe_loop_pm | ≥ 45 deg | 72.7 deg | worst at slow | transistors |
| integrator_pm | ≥ 45 deg | 66.7 deg | worst at fast | transistors |
| dump_buffer_pm | ≥ 45 deg | 78.8 deg | worst at fast | transistors |
| logic_bench, logic_reset | 0 | 0 failures, 0 unknown output bits | RTL | Icarus |
| flow_violations, setup, hold | 0, ≥ 0, ≥ 0 | 0 violations, 6997.1 ns, 0.107 ns | slow and fast, 5 % derate | routed ct_control |

The corrected_error rows are the project's own, printed against the specification's stretch limit: they read
the host's corrected reading (below) from the same dice as trimmed_error.

The drawn core has no DRC error in the kit's deck, and its 86 devices and 24 ports match the schematic. The
five planted faults are caught: the sense switches exchanged in schematic and layout fail the startup row, a
mirror unit drawn on another pair's drain rail fails LVS, the trim ladder's 16-LSB segment drawn at the 8-LSB
length fails trimmed_error_low, and ct_control's swap decoded from N/2 and its 256-cycle mirror slot taken one
bit too high each fail the logic bench.

The error after trim in the specification's reading, 3 sigma, is +0.37/-0.44 C at tt, +1.05/-1.22 C at slow and
+0.97/-0.66 C at fast. The stretch rows stay missed at slow, where the spread of Q3's VBE, which an α trim
cancels only at the trim temperature, sets the mean. The corrected reading removes that spread with the VBE
read at the trim and reads +0.31/-0.32, +0.33/-0.28 and +0.25/-0.35 C from the same dice, within ±0.5 C at
every corner. The same dice with mirror pair 0 held through trim and sweep (`make model-held`) are in
doc/model.md.

A 256-cycle conversion at tt, 27 C gives mu = 0.5111 (131 ones and a residue of -0.156), the model gives the
same count, and the integrator stays within +0.28 and -0.27 V of vcm. bs stays within 1.34 V and -0.019 V at
every corner. In run Q the conversion at slow stalled in the supply ramp and ran through the bench's rerun with
the faster ramp (ramp_reruns = 1, signoff/pending), and the other four conversions and the supply bench did not
rerun. `make convert` runs three conversions at once, tt at -40, 27 and 105 C.

The startup bench starts the core twice: from the operating point with en low, and from the supplies ramped
up from 0 V with en 10 us after the ramp, as on the first enable after power-up. The startup figure is the
largest error of Iptat from 20 us after en to the end of the bench's window, from the worse of the two starts,
and the row startup_ramp holds the ramp start alone. On the drawn core it is +0.072, +0.077 and +0.047 % at tt,
slow and fast, set at slow by the ramp start (+0.060 % from the operating point). The diode side is emptied
while en is low, so both starts begin from the same diode-side state. In the runs of doc/crossed_corners.md
the startup figure is at most 0.20 % in magnitude at every crossing on the schematics, set at ss_105c_3v0 by
the operating-point start, and five mismatch samples read +0.015 to +0.078 % at tt, -0.040 to +0.124 % at
slow and -0.039 to +0.091 % at fast, and -0.629 to +0.065 % at ss_105c_3v0. The PTAT loop's phase margin is at
least 76.7 degrees in both chop phases at every locked corner and crossing.

The crossings of process, supply and temperature that the specification's ranges allow are in
doc/crossed_corners.md. The rows that are not met, and the project's own open items, are listed in
`signoff/pending`.

## Running

One typical conversion of the whole macro at -40, 27 and 105 C, which prints its reading (`error_c`, `mu`,
`n1`, the residue, the integrator's excursion and the extremes of bs):

```
make convert
```

The tests, as CI runs them (pytest, then `signoff run` on each configuration in `signoff/`):

```
make test
```

Other targets:

| Target | What it does |
|---|---|
| `make layout` | draws the PTAT core (build/ptat_core.gds) and writes its extracted netlist (build/ptat_core.spice) |
| `make offset-3sigma` | chop_offset at slow with a 3-sigma amplifier offset on one load device, on the schematic |
| `make startup-mismatch` | the startup bench at tt, slow and fast on the drawn core with five mismatch samples each, and at ss_105c_3v0 on the schematics (doc/crossed_corners.md) |
| `make crossed` | the shortest block benches at the crossings of process, supply and temperature (doc/crossed_corners.md), outside CI |
| `make fit` | the fit bench at tt: the fixed conversion, the pins' n(T) and VBE, the trim's step table and the model's typical parameters |
| `make model-held` | the model bench's dice at every corner with mirror pair 0 held through trim and sweep, as without DEM (doc/model.md) |
| `make dem-moves` | whole-circuit conversions at tt, -40, 27 and 105 C with DEM moving and with mirror pair 0 held, each against the model (doc/model.md) |
| `make model-budget` | the model bench without mismatch, and its dice with mismatch on the mirror alone and on Q3 alone, at every corner (the datasheet's error budget) |
| `make logic` | ct_control's testbench against the model, and its reset test in Icarus |
| `make plots` | the datasheet's curves from the last `signoff run` of the macro (installs matplotlib with pip first) |
| `make flow` | ct_control through OpenROAD-flow-scripts into build/flow, timed at slow and fast (doc/flow.md) |

The project needs the sign-off command `signoff` (installed on this machine under /opt/signoff), ngspice 45
with its d_cosim code model, Icarus Verilog 13 with libvvp, Magic and Netgen for the core's extraction,
OpenROAD-flow-scripts with OpenROAD and Yosys (under `$FLOW_HOME`) for ct_control,
Python 3.11 with pytest and the klayout module, and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything
that failed is on the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one block a file; `cold_trim.spice` is the top level |
| layout/ | the core's layout script and the script that draws its picture |
| rtl/ | `ct_control.sv`, the conversion control and counter |
| model/ | the real-number model of the macro, its conversion runner and its typical parameters |
| tb/ | ct_control's self-checking testbench, its reset test and their runner |
| flow/ | the OpenROAD flow's configuration, constraints and script for ct_control |
| benches/ | ngspice decks, their post scripts, the command benches (conversion, model) and the d_cosim wrapper of ct_control |
| coldtrim/ | reading, block runs, model parameters, trim procedure, fits (`make fit`), chop-offset arithmetic, plots |
| tests/ | pytest tests; `tests/faults/` holds the planted faults |
| signoff/ | the locked limits, the two configurations and the pending list |
| crossed/ | the configuration of the crossed corners, outside CI |
| doc/ | design review table, layout notes, crossed corners, design failure notes, attempts, CPU times |
