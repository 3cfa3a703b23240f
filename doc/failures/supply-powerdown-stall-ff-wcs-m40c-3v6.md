# Supply bench stalled at power-down at ff_wcs_m40c_3v6

With the new amplifier and start-up, `signoff sim crossed/cold_trim_crossed.toml supply --corner
ss_105c_3v0,ff_m40c_3v6,ff_wcs_m40c_3v6 -j 1` (2026-12-21, 09:56 to 10:05 UTC) ran to the end at ss_105c_3v0
(43.21 uA converting, 0.069 uA powered down) and ff_m40c_3v6 (35.44 uA, 0.135 uA), but stopped at
ff_wcs_m40c_3v6 with 'timestep too small' at 225.06 us, naming the QA diode xdut.xcore.xqa1. en falls at
225 us, so the stall is at the power-down edge, where pg is clamped to avdd and the diodes go to zero current.
With the amplifier of the DEM landing the same crossing ran to the end (26.1 uA, 0.056 uA, 2026-12-20).

## Status

Open and not traced. The crossing is cold with fast MOS and a high supply, where the kit's models stall most
readily near zero current, and the change moved both the power-down edge of pg (the second stage now sinks
8 uA) and the start-up's bias, which now stays on in power-down. The other nine crossings of the supply bench
were not run on this design.

## The other crossings

`signoff sim crossed/cold_trim_crossed.toml supply --corner ff_105c_3v0,tt_m40c_3v0,tt_105c_3v0,tt_m40c_3v6,tt_105c_3v6,ss_bcs_m40c,ss_bcs_105c,ff_wcs_m40c,ff_wcs_105c -j 1`
on commit f4c1fa8 (2026-12-21, 10:24 to 11:10 UTC), with the supply bench as the command that reruns a ramp
stall, ran eight of the nine to the end with ramp_reruns = 0. ff_wcs_m40c (3.3 V) stopped the same way, at
225.069 us on xdut.xcore.xqa1, so the stall follows fast MOS with rppd wcs when cold, at 3.3 V as at 3.6 V.
