# Chopped amplifier offset left an even-order residual near the limit

The chop_offset row passed at -71.6 µV (3 sigma of 30 samples, slow) in the landed design, but the residual is
the even-order term -μ·Vos²/ΔVBE, which no chop or swap sequence cancels, and it has one sign. The amplifier's
input offset had a sigma of 1.0 mV at slow. A die at a 3-sigma offset (3.1 mV) reads about -120 µV there.

## Cause

The first stage's NMOS mirror load (w=20u l=4u) ran in weak inversion with a gm 1.1 times the input pair's, so
its threshold mismatch (7 mV·µm over √80 µm²) reached the input almost whole. A 1 mV threshold shift on one load
device moved the settled input difference by 1.10 mV, and the same shift on one input device by 1.02 mV (nominal
slow corner, scratch runs of 2026-12-20).

## Fix

- The load is w=10u l=32u, 320 µm² and W/L = 0.31, so it runs in strong inversion and reaches the input at 0.45
  times. Its share of the offset sigma falls from 1.2 mV to 0.25 mV, and the input pair's 0.51 mV is left.
- The second stage units (w=5u l=16u) keep the load's W/L and current, so y rests at gn. A first try kept the
  old wide second stage: y then sat 142 mV below gn, and that difference, divided by the first stage's gain,
  is an offset after the load chopper that chopping does not remove. It read +44 to +61 µV in every sample.
- The long load puts its mirror pole near 0.4 MHz, so the Miller capacitor grew from 1.5 to 3.0 pF. XCD, which
  sizes the power-up lift of y, went from 0.5 to 0.15 pF. With 0.5 pF or more the lift let Iptat overshoot and
  then recover slowly through the strong-inversion second stage, 15 % short of final at 20 µs at slow.

`signoff sim signoff/cold_trim.toml chop_offset --samples 30` on the new amplifier gave an input offset sigma of
0.52, 0.52 and 0.53 mV and row figures of -18.3, -18.3 and -14.0 µV at slow, tt and fast (2026-12-20, the
amplifier with XCD at 0.94 pF, which does not enter the held states). `make offset-3sigma` runs the known-answer
case at slow: 3.4 mV on one load device gives ±1.54 mV at the input, a residual of -41.7 µV and an even-order
estimate of -29.4 µV. The difference is the mean of the four input differences (-12 µV), a first-order term
that the unequal magnitudes leave.
