# dvbe_ratio, attempt 3: half the current density

## Change

Eight unit emitters a side instead of four, at the currents of attempt 1, in a scratch copy of
`spice/ptat_core.spice` (not committed). The density halves and the emitter resistance of each side halves.

## How it was run

`benches/dvbe.sp` at the typical process and 3.3 V, at -40, 27 and 105 C, nominal devices, with the scratch core
in place of `spice/ptat_core.spice`, on 2026-12-19. The figure is `ratio_err_pct` from `benches/dvbe_post.py`.

## Figures

| -40 C | 27 C | 105 C |
|---|---|---|
| 1.23 % | 2.37 % | 3.71 % |

No attempt comes within a factor of two of the row, because the residue is the model's emission coefficient
(attempt 1). The row stays printed as unmet with its best figure.
