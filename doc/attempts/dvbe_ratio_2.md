# dvbe_ratio, attempt 2: half the diode current

## Change

R1 doubled in a scratch copy of `spice/ptat_core.spice` (not committed), so every diode current halves and the
4I·RE term with it.

## How it was run

`benches/dvbe.sp` at the typical process and 3.3 V, at -40, 27 and 105 C, nominal devices, with the scratch core
in place of `spice/ptat_core.spice`, on 2026-12-19. The figure is `ratio_err_pct` from `benches/dvbe_post.py`.

## Figures

| -40 C | 27 C | 105 C |
|---|---|---|
| 1.07 % | 2.37 % | 3.71 % |

The error moved by 0.05 to 0.2 %, the size of the resistive term. The emission coefficient's part is unchanged
(attempt 1).
