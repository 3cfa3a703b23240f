# bs overshoot at each decision

level_down's output bs rose to 1.46 V and fell to -0.22 V for about 0.1 ns at each decision at tt, 27 C
(1.2 V rail). qb swings 3.3 V in about 0.5 ns, and its edge reached bs through the gate-drain capacitance of
level_down's own devices. The bench loaded bs with one buffer input and no wire, so almost nothing held it.

bs drives the 1.2 V standard cells of the logic. The kit documents thin oxide for the 1.2 V logic (SG13G2
Process Specification Rev. 1.2, section 1), and its cell library is characterized up to 1.65 V
(sg13g2_stdcell_fast_1p65V_m40C.lib), so we keep bs within 0.1 V of its rails at every corner.

## Fix

- The whole-circuit benches load bs with 20 fF of cparasitic, an estimate of its route to the logic.
- level_down takes qb through about 100 kOhm of rppd and 37 fF of cap_cmim, about 4 ns of RC. The logic reads
  bs at the next clock edge, so the delay costs nothing.

Short whole-circuit runs at tt, 27 C (wake and five decisions, scratch decks) gave these extremes of bs:

| Change | bs maximum | bs minimum |
|---|---|---|
| as built | 1.450 V | -0.215 V |
| 20 fF on bs | 1.301 V | -0.099 V |
| 20 fF and 100 kOhm in series | 1.255 V | -0.013 V |
| 20 fF, 100 kOhm and 37 fF (taken) | 1.228 V | -0.003 V |
| 20 fF, 100 kOhm and 150 fF | 1.212 V | -0.001 V |

The conversion bench prints bs_max_v and bs_min_v over the conversion window. With the fix, full conversions
(`signoff sim signoff/cold_trim.toml conversion --corner C --at temp=T`, started 2026-12-20 03:36 UTC) gave:

| Corner | vdd_lo | bs_max_v | bs_min_v |
|---|---|---|---|
| tt, 27 C | 1.2 V | 1.230 V | -0.004 V |
| slow, -40 C | 1.08 V | 1.123 V | -0.015 V |
| fast, 105 C | 1.32 V | 1.336 V | -0.002 V |
