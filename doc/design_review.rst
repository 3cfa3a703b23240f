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
     - Unit counts are in ``spice/vbe_conv.spice`` and ``spice/ptat_core.spice``. The model bench with 30 samples
       and the trim-procedure test wait for the real-number model.
   * - R4
     - A 10 MOhm meter across Da and Db shifts dVBE by -134 uV, so the tester reads 0.95 C low and the trim copies
       it into the sensor.
     - serious
     - The tester's meter is 1 GOhm or more, the benches use that load, and n(T) is fitted under it.
     - ``dvbe`` bench prints ``meter_load_uv`` (1 GOhm against open). The trim-procedure test waits for the model.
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
     - The trim averages four 4096-cycle conversions.
     - Waits for the model bench.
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
     - Unit sizes are in ``spice/steering.spice``; the model Monte Carlo waits for the model.
