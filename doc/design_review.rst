Design review
=============

The architecture was reviewed before any circuit was drawn. Each finding below was shown with a failing case and
recomputed before the plan was changed. The last column names the test or run that covers the finding in this
repository, or the part that it waits for.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The residue was added with the wrong sign. Iptat lowers the integrator output, so at tt, 27 C a count of
       130 with a residue of +0.232 V on a 0.5 V step read +2.6 C where the true reading is 0 C.
     - serious
     - Reading = (n1 + (V_start - V_end)/(a + b))/N, the sign tied to the integrator's polarity
       (``coldtrim.reading``).
     - ``tests/test_reading.py``: a synthetic first-order bitstream of known mu in both integrator polarities, and
       a wrong sign that must miss. ``conversion`` bench at -40, 27 and 105 C (row reading_typical).
   * - R2
     - The R1 branch was drawn as the positive feedback path. Per unit of current Ta moves 69 kOhm and Db 26 kOhm,
       so the loop gain was positive and the core latched at zero or full current.
     - serious
     - The sensed 1I top goes to the amplifier input that raises the mirror gate, in every chop and swap state.
     - ``stability_ptat`` prints the sign of the DC loop gain in each held state; ``startup`` settles to dVBE/R1;
       the planted fault ``tests/faults/sense_swapped.patch`` exchanges the sense nodes and must fail the startup row.
   * - R3
     - An alpha trim removes a VBE error only at 27 C. One Q3 instance 30 % off leaves +1.0 C at 105 C after
       trim, and the slow corner leaves a systematic -0.8 C.
     - serious
     - Q3 of 16 separate units, QA and QB of two unit pairs each, mirror units of about 400 um2 with 0.5 V or more
       of overdrive; the budget carries corner shifts linearly.
     - Unit counts are in ``spice/vbe_conv.spice`` and ``spice/ptat_core.spice``. The ``model`` bench, 30
       samples at every corner (rows trimmed_error_high and trimmed_error_low, doc/model.md);
       ``tests/test_trim.py`` trims an ideal sensor with a 0.206 VT shift of VBE and expects -0.6 to -1.0 C at
       105 C.
   * - R4
     - A 10 MOhm meter across Da and Db shifts dVBE by -134 uV, so the tester reads 0.95 C low and the trim copies
       it into the sensor.
     - serious
     - The tester's meter is 1 GOhm or more, the benches use that load, and n(T) is fitted under it.
     - ``dvbe`` bench prints ``meter_load_uv`` (1 GOhm against open). ``tests/test_trim.py`` puts a 10 MOhm
       meter on an ideal sensor and expects the die temperature and the trim to move by the computed -0.95 C,
       and a 1 GOhm meter to leave less than 0.12 C. n(T) is fitted at the pins under 1 GOhm
       (``coldtrim/dvbe_fit.json``, ``make fit``).
   * - R5
     - 64 codes of 0.2 C around code 32 reach -6.4 to +6.2 C.
     - minor
     - LSB of 0.203 C; ladder switches of at most 50 Ohm.
     - ``benches/trim_sweep.sp`` sweeps all 64 codes at tt; the step was rescaled once (doc/failures/trim-step.md).
   * - R6
     - With alpha = 16 the kit gives mu of 0.41 to 0.61, and a PMOS copy of Ibe would push the integrator the same
       way as Iptat.
     - minor
     - alpha = 15 with Q3 at 2 uA over 16 units; Ibe enters through an NMOS sink; a + b at most 0.6 V at fast.
     - ``conversion`` bench prints mu, the steps a and b, and the integrator's excursion about vcm.
   * - R7
     - A count-only 4096-cycle trim reading is off by up to 0.12 C, and code rounding adds 0.1 C.
     - minor
     - The trim averaged four 4096-cycle conversions at code 32. Since R23 the code comes from one, and four
       at the written code give the corrected reading's k, which also removes the code's rounding.
     - The ``model`` bench chooses the code from one count-only 4096-cycle conversion and takes k from four
       more, as the product reads them. The model draws no noise, so the counts of one die at one code are
       equal there, and one conversion chose the same code as four (doc/model.md).
   * - R8
     - Swapping the diodes with the chop leaves a cross term of 2 mu delta Vos/dVBE: -194 uV for delta = 7.9 mV
       and Vos = 1 mV.
     - serious
     - swap toggles at N/4 and 3N/4, chop at N/2 (``rtl/ct_control.sv``).
     - ``tests/test_chop_offset.py`` reproduces both cases (-12.7 uV for quarters, -207 uV for chop and swap
       together); the ``chop_offset`` bench holds all four states with 30 mismatch samples at each corner.
   * - R9
     - The CPU estimate left out the faults' reruns and ran the supply bench as a whole conversion.
     - minor
     - The supply bench is a short transient (wake, 16 cycles, power-down); fault reruns are counted.
     - CPU minutes of each bench from the CI run are recorded in ``doc/cpu_time.md``.
   * - R10
     - The Iptat and Ibe copies and the NMOS sink were missing from the budget.
     - minor
     - Copies are made of the core's own unit devices.
     - Unit sizes are in ``spice/steering.spice``. The ``model`` bench's block runs measure the copies'
       currents into the virtual ground with each sample's mismatch, so the copies are in the trimmed error.

Review of the first landing
---------------------------

The whole circuit as it first landed was reviewed again block by block, with its clean-clone CI run repeated on a
machine of the same kind. Each finding came with a failing case.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R11
     - The chop_offset residual is the even-order term -mu Vos^2/dVBE, which no chop or swap sequence cancels.
       The amplifier's offset sigma was 1.0 mV at slow, mostly from its NMOS mirror load, so a die at a 3-sigma
       offset read about -120 uV.
     - serious
     - Mirror load w=10u l=32u in strong inversion (0.45 of its mismatch reaches the input), second stage at the
       load's W/L so y rests at gn, Miller cap 3.0 pF, power-up lift cap 0.15 pF
       (doc/failures/chop-amp-offset.md).
     - ``chop_offset`` with 30 samples at every corner on the extracted core, in both configurations (-14.4 uV
       worst, at slow, in the clean-clone run of 2026-12-20 05:54 UTC); ``make offset-3sigma`` runs the 3-sigma
       known-answer case at slow and prints the residual beside ``even_order_uv``; ``stability_ptat`` in both
       chop phases.
   * - R12
     - vcm_ref's dump buffer had no stability bench, and stability_int loaded the integrator with about four
       times the macro's load. With the top's wire loads and the real steering and comparator the integrator
       crossed over near 25 MHz at tt with 41.3 degrees of margin.
     - serious
     - 0.5 pF of cap_cmim on the integrator's output (doc/failures/integrator-margin-real-load.md). vcm_ref is
       split into vcm_stack and dump_buffer, so the follower's loop can be broken at its inverting gate.
     - ``stability_int`` and ``stability_dump`` (row dump_buffer_pm) at every corner with the macro's loads,
       and at the crossings (doc/crossed_corners.md).
   * - R13
     - A whole-circuit conversion took 44.8 CPU minutes in a clean-clone CI run (16.5 in the landed run).
       About 200 of the 240 time points of each half clock period came from breakpoints every 0.2 ns after
       each edge.
     - serious
     - Breakpoints every 0.8 ns and the KLU solver in ``benches/macro_rig.inc``. The tolerances are kept,
       because every relaxed tolerance tried stopped a run. The CPU time fell by about a quarter, not to the
       third aimed at (pending row conversion_cpu). The typical 27 C reading shares its run with
       reading_corners, so CI runs five conversions.
     - Side-by-side timing of a 300 us deck (CPU ratio 0.734, median of three pairs) and full conversions at
       tt, slow and fast within 0.01 C of the earlier readings (doc/cpu_time.md). The ``conversion`` bench is a
       command that runs the whole circuit, then block runs and the model at the same point, and prints diff_c
       (row model_agreement).
   * - R14
     - conversion_post takes the count from the sampled bs and only echoes rtl_count, so a counter that
       counts the wrong window would pass the reading rows.
     - minor
     - The reading takes ct_control's count (rtl_count), as the product does, and fails when it differs from
       the decisions of bs sampled at the clock edges.
     - ``tests/test_conversion_post.py`` (a count one high and one low must fail, a missing count must fail);
       the conversion bench. The ``logic`` bench checks ct_control's count against the model's own count of
       its bitstream at both N and three temperatures, and the planted fault
       ``tests/faults/swap_at_half.patch`` (swap decoded from N/2) must fail it.
   * - R15
     - bs rose to 1.46 V and fell to -0.22 V at each decision at tt.
     - minor
     - 20 fF of cparasitic on bs in the whole-circuit benches and about 4 ns of RC (rppd, cap_cmim) at
       level_down's input (doc/failures/bs-overshoot.md).
     - ``conversion`` prints bs_max_v and bs_min_v at every corner.
   * - R16
     - startup and stability_ptat loaded pg with 14 units and no wire, stability_vbe's stand-in Iptat ignored
       rppd, and the start-up threshold margin was 1.25 at ff, rppd wcs, -40 C, 3.6 V.
     - minor
     - pg carries the macro's 16 units, vbe_conv's clamp and 100 fF, and stability_vbe runs on a real core.
       A halved threshold sink gave a margin of 2.49 but stalled chop_offset's start-up at two cold crossings,
       so it was taken back. The start-up of R18 closed the margin (doc/failures/startup-threshold-margin.md).
     - startup (which prints the threshold margin), stability_ptat and stability_vbe at the locked corners and
       the crossings.
   * - R17
     - The whole circuit stopped with 'timestep too small' at 18.8 us at tt, -40 C, 3.6 V. The comparator,
       enabled by en during the wake while its inputs were still below threshold, resolved in the middle of a
       clock phase where the step was long.
     - serious
     - The comparator is enabled by the integrator's release (rst_hb, rst_h) instead of en
       (doc/failures/comparator-decision-during-wake.md).
     - The supply bench at every crossing (doc/crossed_corners.md) and the conversion at tt_m40c_3v6.

Review of the built specification and of the second phase's plan
----------------------------------------------------------------

The landed design was reviewed again block by block, with its clean-clone CI run repeated, and the plan of the
second phase (mirror DEM, VBE-read spread correction, start-up margin) was reviewed by reading and hand
calculation.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R18
     - The startup row read +0.92 % at slow on the drawn core against 1 %. The threshold sink, a stack of long
       NMOS with their gates at avdd, followed (avdd - Vt)^2 rather than Iptat (margin 1.25 at ff, rppd wcs,
       -40 C, 3.6 V), and an inner node of the stack reached 11 V in the supply ramp there.
     - serious
     - A threshold sink of a weak-inversion pair over rppd, a thermal voltage over rppd like Iptat, with no
       stacked inner node; a kick set by a resistor that ends once sense has slewed past the threshold
       (doc/failures/startup-stack-floating-node.md, doc/failures/startup-threshold-margin.md). The startup
       row still misses 1 % at five crossings, set by the amplifier's own power-up
       (doc/failures/startup-crossings-settling.md, pending).
     - startup at the locked corners on the drawn core with five mismatch samples (``make startup-mismatch``);
       startup, supply and the stability benches at every crossing, chop_offset at the cold ones
       (doc/crossed_corners.md).
   * - R19
     - trim_steps.json gave -6.62 C at code 0 and +6.17 C at code 63, so a die reading 6.3 C low lay inside the
       specification's ±6.4 C span and still failed the trim. The steps shrink toward code 63 because mu
       saturates in alpha.
     - minor
     - Every ladder segment 4.5 % longer (LSB 0.1265 % of R2 and the ladder, 785 Ohm) and R2's fill piece
       4.21 um shorter, so alpha at code 32 stays 15 (doc/failures/trim-step.md). Codes 0 and 63 sit at
       -6.91 and +6.43 C at tt, 27 C, 0.212 C per code on average.
     - ``make fit`` regenerates the step table, the conversion, n(T) and the model's typical parameters;
       ``tests/test_trim.py`` trims dice 6.3 C low and 6.3 C high with the committed table; the
       ``trim_sweep`` bench at tt (alpha 15 at code 32, steps of 0.114 to 0.144 % of Ibe, monotonic).
   * - R20
     - The steering's Ibe cascode sat within one Vdsat of triode (Vds 0.14 V at slow) while the sink under it
       had 1.1 to 1.3 V, and the Iptat switch was barely on at slow.
     - minor
     - Each cascode is biased from a unit diode that carries its own device's current (Iptat for the source,
       Ibe/2 for the sink) plus 0.3 V of rppd.
     - ``headroom`` at slow, fast and ss_105c_3v0; stability_int and stability_dump at the locked corners.
   * - R21
     - vbe_conv's input pair had tens of millivolts of saturation margin at fast.
     - minor
     - The load mirror has twice the W/L and twice the area, so its Vgs is about 0.2 V lower and its share of
       the offset is unchanged.
     - stability_vbe prints the pair's Vds - Vdsat and the input offset at every corner and crossing.
   * - R22
     - Q3's VBE read at the pins in one held chop and swap state carries the diodes' area mismatch through Q3's
       Iptat bias (4.4 %, 1 sigma, about 1.1 mV) and the held amplifier offset (0.42 mV). Taken as real spread,
       1.2 mV (1 sigma) gives +0.53 C at 105 C at 3 sigma.
     - serious
     - VBE is read in all four chop and swap states and averaged, and VBE_typ is fitted to the same four-state
       average (coldtrim/vbe_fit.json, ``make fit``). ct_control's test mode has test_chop and test_vbe, and the
       test mux a VBE state.
     - The ``model`` bench reads the four states at the pins and prints corrected_max_c and corrected_min_c,
       30 samples at every corner (rows corrected_error_high_stretch and _low_stretch);
       ``tests/test_trim.py`` shows a die with 1.1 mV of area mismatch and 0.42 mV of held offset trimming as a
       clean one, where state 00 alone reads +0.22 C off at 105 C; the ``logic`` bench holds each state.
   * - R23
     - k taken from the code-32 conversions applies the trim twice. A tt die at code 25 reads 1.3 to 1.4 C low
       after correction, and a die at code 46 about 2.8 C off.
     - serious
     - The code is chosen from one conversion at code 32 and written; k comes from four conversions at the
       written code, five in all.
     - ``tests/test_trim.py``: dice at codes 25 and 46 read within 0.05 C at -40 and 105 C, where a k from the
       code-32 conversion reads about -1.2 and +2.4 C off (the sign at code 46 is the opposite of the
       estimate); the ``model`` bench follows the same steps.
   * - R24
     - The second phase's own allowances (conversion 1.25 times, model bench 1.5 times) took the whole CI run
       from about 54 to about 68 minutes. DEM done plainly adds about 114 MOS to the conversion.
     - serious
     - The model takes the five other DEM positions from each pair's current at one operating point of each
       temperature, not from held transients. The dem lines and the static test and trim lines take an
       up-shifter without output inverters, and the rig's control lines leave ct_control through inverters
       instead of buffers, so the conversion gains 22 MOS net.
     - doc/cpu_time.md: the devices counted, side-by-side timings of a 300 us conversion deck and of a model
       bench sample before and after, and the CPU minutes of the clean-clone CI run.
   * - R25
     - A one-hot decode of test_dem codes 6 and 7, or dem held at zero through WAKE, leaves the 1I node without
       a source, and the loop drives pg to its rail.
     - minor
     - dem is one-hot at every clock edge: pair 0 from reset, through WAKE, in DONE and after an abort, and
       test_dem codes 6 and 7 select pairs 0 and 1. The model rejects a dem that is not one-hot while the
       macro is on.
     - The ``logic`` bench checks each pair's share of every quarter at both N, one-hot dem at every sample
       from reset on, every test_dem code, and test_dem ignored in a conversion; the planted fault
       ``tests/faults/dem_slot_bits.patch`` (the N = 256 slot taken one bit too high) must fail it.
   * - R26
     - Nothing bounded k and c. A VBE read of 0 V (an open contact) gives k = 0 and a reading of 31.5 C at every
       temperature.
     - minor
     - A die whose four-state VBE lies more than 12 mV from VBE_typ(T_est), or whose k lies more than 3 % from 1,
       is rejected with an error that gives the figure and the bound (``coldtrim.trim``).
     - ``tests/test_trim.py``: both bounds just inside and just outside, high and low, an open-contact read of
       0.3 V, and missing, non-finite or non-positive pin readings.

Review of the DEM landing and of the third phase's plan
--------------------------------------------------------

The DEM landing was reviewed against the specification with its clean-clone CI run repeated and short trial
benches of the reviewer's own (R27 to R31). The plan's third phase was then reviewed by reading and hand
calculation on the kit's model cards (R32 to R34). The findings and their fixes are those of "Review of the
DEM landing" in the design review of the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R27
     - The startup row passed at the locked corners only by the phase of a ring and missed 1 % at five
       crossings (2.08 % at ff_m40c_3v6). pg carried about 50 pF of Iptat-unit gates against a 4 uA second
       stage, so the output pole sat near the crossover, and the kick was released with the amplifier
       saturated.
     - serious
     - The second stage runs at 8 uA from one 12/8.25 PMOS load, 16 units' W/L on 99 um2, so pg loses about
       3100 um2 of gate. XCC is 2.8 pF from a sweep of 1.5 to 3.0 pF. The startup figure is the signed error of
       largest magnitude from 20 us after en to the end of the window, so a zero crossing of a ring cannot pass.
     - startup and stability_ptat at every crossing and at the locked corners on the drawn core; project rows
       startup_settled_target (±0.5 %) and ptat_loop_pm_phase0_target, _phase1_target (60 degrees) at the
       locked corners; ``make startup-mismatch`` with five samples at tt, slow, fast and ss_105c_3v0
       (doc/crossed_corners.md).
   * - R28
     - Each DEM move dips Iptat by about 0.2 % for a cycle, always the same way. A 256-cycle conversion at tt,
       105 C read 0.068 C lower with DEM moving than with the pair held, most of that point's diff_c.
     - minor
     - The model carries the move. The block runs make one move as the macro drives it, through a kit inverter
       and level_up_bare, and integrate each copy's charge over the three cycles after it. The model applies
       each copy's change in those cycles.
     - ``make dem-moves``: whole-circuit conversions with DEM moving and with pair 0 held at tt at -40, 27 and
       105 C against the model, diff_c +0.005 to +0.020 C (doc/model.md, DEM moves).
   * - R29
     - The model read each pair's share with pair 0 at the 1I node's drain voltage, so positions 1 to 5
       carried about 1.75 gds ΔV too much Iptat (+0.014 to +0.024 C at 256 cycles).
     - minor
     - Every pair's share is taken on the 5I node: pairs 1 to 5 after the block runs' move, pair 0 from the
       reading before it.
     - diff_c of the conversions of ``make dem-moves``; the conversion bench's diff_c at every point.
   * - R30
     - The README stated the startup row within ±0.5 % with five mismatch samples while one fast sample read
       -0.62 %.
     - minor
     - The README gives the start-up figures with their mismatch samples as they are, stalls included.
     - R27's runs.
   * - R31
     - While avdd ramps, en_h and en_hb are both low and the start-up's sense and kick nodes had no driver. The
       clean-clone conversion at tt, -40 C stalled in the ramp and passed only through the bench's rerun.
     - minor
     - The start-up's bias XNB takes its gate from avdd, so Ib and the threshold sink exist whenever avdd does
       (about 45 nA more in power-down at tt). A weak sink mirrored from the bias node (XNK) holds kick low
       while en and enb are both low (doc/failures/startup-ramp-undriven-nodes.md).
     - The conversion and supply benches print ramp_reruns, the supply bench through the conversion's own
       rerun of a ramp stall. In run L the conversion at slow still reran once, after a stall at 1.36 us with
       every block off, and the other conversions and eleven crossings of the supply bench did not
       (doc/failures/conversion-ramp-stall.md, pending row conversion_ramp_stall).
   * - R32
     - Cascodes under the DEM switches raise the NMOS switches' sources, and at ss, 3.0 V, -40 C a switch
       driven to avdd would no longer pass 1 uA.
     - serious
     - No cascodes. The model carries the move (R28, R29), and the core is unchanged there.
     - None needed without cascodes.
   * - R33
     - CI's CPU time (about 100 minutes in run G) would take about 150 minutes on a 2-core machine three times
       slower, past CI's 120.
     - serious
     - The rig's output cells of the logic are behavioural inverters on the cells supply with the cells'
       0.12 ns edge, and the tie cells and bs's buffer are sources and the buffer's input capacitance (36 MOS
       fewer). The CPU report covers the rows, the planted faults and both configurations, with the wall time
       that 2 cores would take.
     - doc/cpu_time.md: attempts 13 to 25 and the side-by-side timing, 0.924 of the DEM landing's CPU time
       against the 0.7 aimed at (signoff/pending, conversion_cpu).
   * - R34
     - A second stage at 8 uA with eight 5/16 NMOS units would put y 45 to 60 mV above gn, 15 to 25 uV of
       unchopped offset, and sixteen units add about 4 pF on y, against which XCC cannot simply shrink.
     - minor
     - Sixteen separate 5/16 units keep the load mirror's current density, and XCC was swept.
     - chop_offset without mismatch at tt, slow and fast (-3.05, -2.04 and -0.16 uV) and stability_ptat in
       both chop phases at every crossing against XCC (doc/crossed_corners.md).
   * - R37
     - After power-up the diode side stays charged at -40 C, and Iptat at slow was 2.6 % low 20 us after en.
     - serious
     - XDA and XDB empty it while en is low. Kick doubled, release slowed.
     - Rows startup, startup_ramp.
