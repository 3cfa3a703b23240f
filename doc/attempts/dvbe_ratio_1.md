# dvbe_ratio attempts

The dvbe_ratio row holds dVBE/T to within 0.4 % of (k/q)ln5. The kit's npn13G2 has NF = 1.018 and
TNF = 1.5e-4/K, so the emission coefficient alone puts dVBE/T 0.8 % above (k/q)ln5 at -40 C, 1.8 % at 27 C and
3.0 % at 105 C, whatever the circuit does. The emitter and base resistances add a few tenths of a percent, which
is the only part a circuit change can reach.

Each attempt below ran `benches/dvbe.sp` at the typical process and supply, at -40, 27 and 105 C, nominal
devices, with the core variant in place of `spice/ptat_core.spice` (scratch copies, not committed). The figure is
`ratio_err_pct` from `benches/dvbe_post.py`.

| Attempt | Change | -40 C | 27 C | 105 C |
|---|---|---|---|---|
| 1 | the core as built: four units a side, 1 uA and 5 uA | 1.27 % | 2.42 % | 3.76 % |
| 2 | R1 doubled, so every diode current halves and the 4I·RE term with it | 1.07 % | 2.37 % | 3.71 % |
| 3 | eight units a side at the currents of attempt 1, half the density | 1.23 % | 2.37 % | 3.71 % |

The `signoff sim` run of the committed core at tt with 30 mismatch samples gave 2.31 % to 2.51 %
(3 sigma bound 2.57 %). No attempt comes within a factor of two of the row, because the residue is the model's
NF. The trim procedure uses an effective emission coefficient n(T) fitted to typical block simulations, as in
"Low-Cost Calibration Techniques for Smart Temperature Sensors" (Section IV, equation 5), so the error does not
reach the trimmed reading.
