# dvbe_ratio, attempt 1: the core as built

The dvbe_ratio row holds ΔVBE/T to within 0.4 % of (k/q)ln5 at every corner, 3 sigma of mismatch.

## Why the row is out of reach

The kit's npn13G2 has NF = 1.018 with TNF = 1.5e-4/K, so its ideality at temperature T is
n(T) = 1.018·(1 + 1.5e-4·(T - 300 K)). ΔVBE of two equal units at a 1:5 current ratio is n(T)·(kT/q)·ln5, and
the emission coefficient alone puts ΔVBE/T above (k/q)ln5 by

| Temperature | n(T) - 1 |
|---|---|
| -40 C | 0.8 % |
| 27 C | 1.8 % |
| 105 C | 3.0 % |

whatever the circuit does. The emitter and base resistances add 4I·RE and a base-current term, a few tenths of a
percent at 1 µA a unit, and this is the only part a circuit change can reach. Mismatch of the 1:5 mirror and of
the diode areas adds a few tenths more at 3 sigma. No core that uses the kit's npn13G2 as its diode can bring
the row below 0.8 %. The trim procedure uses an effective emission coefficient n(T) fitted to typical block
simulations, as in "Low-Cost Calibration Techniques for Smart Temperature Sensors" (Section IV, equation 5), so
this error does not reach the trimmed reading.

## Change

None: the core as built, four unit emitters a side in a cross-quad of pairs, 1 µA in the 1I branch and 5 µA in
the 5I branch.

## How it was run

`benches/dvbe.sp` at the typical process and 3.3 V, at -40, 27 and 105 C, nominal devices, on 2026-12-19. The
figure is `ratio_err_pct` from `benches/dvbe_post.py`. A `signoff sim` run of the same core at tt with 30 mismatch
samples gave 2.31 % to 2.51 %, a 3-sigma bound of 2.57 %. In the sign-off run of 2026-12-19 22:38 UTC the row's
worst 3-sigma figure was 3.87 %, at fast (105 C).

## Figures

| -40 C | 27 C | 105 C |
|---|---|---|
| 1.27 % | 2.42 % | 3.76 % |
