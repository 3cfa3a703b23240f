# Stability benches read a false operating point at slow

With the new start-up, stability_dump at slow printed pm_deg = -999 with vdump 270 mV below vcm, and
stability_vbe at slow printed Ibe 16 % high (1.227 uA against 1.060 uA) with a phase margin of 64 degrees. The
same benches had passed with an earlier version of the start-up.

## Cause

At slow, gmin and source stepping fail on these whole-modulator decks and ngspice falls back to its transient
operating point, which by default runs for 10 us. That is not long enough for vbe_conv and vcm_ref to settle.
The point it returned had vbe_conv out of regulation (top at 0.815 V against vbe at 0.714 V) and vcm at
1.19 V instead of 1.30 V, and the benches took their loop gain there. A transient started from that point
settled within 200 us to top = vbe and vdump 23 mV below vcm (scratch copy of the stability_dump run at slow,
2026-12-20). Which false point the fallback returns depends on the path, so small changes anywhere in the
macro moved the failure between benches and corners.

## Fix

- The four stability decks and the headroom deck run the transient operating point for 300 us
  (`optran 1 1 1 100n 300u 0`). stability_dump at slow then gave 81.6 degrees with vdump - vcm of -22.8 and
  +17.9 mV.
- A point where top and vbe differ by 20 mV or more is rejected, so a false point fails the row instead of
  giving a number. vbe_conv's own offset is about 1.1 mV (1 sigma).
- The guesses for the steering's and the start-up's internal nodes follow the new circuits.

The slow dump offset of -39.6 mV in the earlier crossed-corner table was likely read at such a point; with
the fix it is -22.8 mV (doc/crossed_corners.md).
