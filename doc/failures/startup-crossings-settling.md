# Iptat more than 1 % off 20 us after enable at five crossings

The crossed configuration holds the startup row (Iptat 20 us after en within 1 % of its final value) at every
crossing. With the amplifier of the DEM landing it missed at ss_105c_3v0, ff_m40c_3v6, tt_105c_3v0,
tt_m40c_3v6 and ss_bcs_105c, with 1.06 to 2.08 % on the schematics (finding R27). The locked corners passed
only by the phase of a ring: at fast the drawn core read +2.08 % at 15 us and -0.38 % at 22 us around its
-0.14 % at 20 us.

## Cause

The loop rang after the kick because its output pole sat near the crossover. pg carried about 23 Iptat units
of 396 um2 (about 50 pF), and the second stage drove it with 4 uA from eight of those units (XL1 to XL8), so
the second stage's own load made up about a third of pg's capacitance. The kick also leaves the amplifier
saturated, so a better hand-over alone could not help (idealized hand-overs in scratch decks left up to
1.6 %, 2026-12-20).

## Fix

- The second stage runs at 8 uA from one PMOS load XL (w=12u l=8.25u, the W/L of 16 units, 99 um2) in place
  of the eight 6/66 units, so pg loses about 3100 um2 of gate and the output pole moves well above the crossover.
- Its NMOS is sixteen separate 5/16 units (XM6A to XM6P), the load mirror's current density, so y still
  rests at gn (finding R34). The nominal chop_offset residual is -3.1, -2.0 and -0.2 uV at tt, slow and fast.
- XCC was swept against the load mirror's pole. At 1.5 pF the PM fell to 58 degrees at fast and the loop
  overshot by up to 1.5 %. At 3.0 pF every PM was 80 degrees or more, but ss_105c_3v0 still approached from
  below at -0.52 % at 20 us. At 2.4 pF the crossings were within 0.33 %, but the drawn core at slow
  overshot to +0.56 % after 20 us. 2.8 pF (43 x 43 um) keeps every PM at 76.7 degrees or more and every
  crossing and locked corner within 0.27 % (doc/crossed_corners.md). XCD stays at 0.075 pF.
- The startup bench's figure iptat_err_pct is now the signed error of largest magnitude from 20 us after en
  to the end of the window (201 us), so a ring's zero crossing at 20 us cannot pass. The 20 us point is
  printed as iptat_err_20us_pct.

The second stage draws about 4 uA more (the core, amplifier and start-up take 15.75 uA at tt in the startup
bench).

## Status

Closed on the nominal dice: every crossing on the schematics and every locked corner on the drawn core hold the
startup row with room, and the project's target of 0.5 % from 20 us on (doc/crossed_corners.md). With five
mismatch samples, every sample that ran holds the target, but one sample at ss_105c_3v0 stopped in the kick
with a timestep stall (doc/failures/kick-timestep-stalls.md).
