# Trim step was 0.224 C per code

The first trim ladder used an LSB of 0.134 % of R2 plus the ladder, computed from an estimated dmu/dT of
0.00166 per K at 27 C. The VBE converter's own sweep (benches/trim_sweep.sp at tt) and a DC temperature run of
the converter gave dmu/dT = 0.00149 per K with the kit's npn13G2, so one code moved the reading by 0.224 C.

## Fix

Every ladder segment was scaled to an LSB of 0.121 % (751 Ohm), and the fill piece of R2 was lengthened by the
2.5 kOhm that the 32-LSB segment lost, so R2 plus the ladder at code 32 stays at 30 rppd units (alpha = 15).
trim_sweep at tt then gave a mean step of 0.1214 % of Ibe (0.109 % to 0.138 % over the 63 steps, monotonic).
