# stability_ptat's operating point at one cold crossing during the XCC sweep

In the XCC sweep with the new second stage, stability_ptat gave no figure at one crossing for two of the
four values: ff_m40c_3v6 at 1.5 pF and ff_wcs_m40c_3v6 at 2.4 pF (crossed/cold_trim_crossed.toml, 2026-12-21
08:05 to 08:24 UTC). The row fails there, as a check that can't run must.

## Cause

At -40 C every direct solver fails on this deck (gmin stepping, true gmin stepping, source stepping), and
ngspice falls back on a transient operating point, 300 us long. At those two points that transient stopped
with 'timestep too small' in the swap = 1 states, after the swap = 0 states had converged, with NaN on every
core node. The DC solution does not depend on XCC, but the transient that finds it does. The same crossings
converged at 2.8 and 3.0 pF, and at the other cold crossings at every value.

A second try of the failed state with a ten times finer transient step (10 ns) also stopped at
ff_wcs_m40c_3v6 at 2.4 pF, so the bench was left as it was.

## Status

Not fixed in the bench. With the chosen 2.8 pF, stability_ptat converges at all thirteen crossings and the
three locked corners, on the schematics and on the drawn core. A point where only the transient operating
point converges stays fragile, and a change to the loop's capacitors must be checked at every cold crossing.
