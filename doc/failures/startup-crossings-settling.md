# Iptat more than 1 % off 20 us after enable at five crossings

The crossed configuration holds the startup row (Iptat 20 us after en within 1 % of its final value) at every
crossing. It misses at ss_105c_3v0, ff_m40c_3v6, tt_105c_3v0, tt_m40c_3v6 and ss_bcs_105c, with 1.07 to
1.83 % on the schematics, and with 1.06 to 2.08 % once the amplifier's lift capacitor was halved for the drawn
core (doc/failures/startup-drawn-dem-core.md, doc/crossed_corners.md). The start-up before this one missed at five too, with ff_105c_3v0 in place of
ss_105c_3v0 and up to 2.95 % (ss_bcs_105c). The crossed-corner table from before showed 0.009 to 0.39 % there.
Rerun on the design as committed before this change, the same bench gave the larger figures, so that table no
longer described the committed design.

## Cause

The error at 20 us is what is left of the core's own settling after the start-up hands over. Once the kick
ends, the loop settles with a time constant of about 4 us and rings (a damping ratio near 0.55, read from the
ringing in the startup bench at tt), and at the same time the chopped amplifier finishes its own power-up: the mirror node gn charges from zero through half
the tail current into about 3 pF of load gates, and the lift that XCC gives y at en leaves y off its running
level by an amount that grows with avdd. At tt_105c_3v0 and ff_m40c_3v6, the two we traced, the residue at
20 us is the loop's overshoot.

A start-up can only choose the hand-over. We tried idealized ones in scratch decks that are not part of the
project (2026-12-20):

- a 10 kOhm switch that pulls pg to its exact final voltage from en until 2.2 us left +1.6 % at ff_m40c_3v6
  and -1.05 % at slow on the drawn core;
- a current servo that holds the sense copy at 0.8 to 1.3 times its exact final value for 3 us left 1.3 to
  1.6 % at the worst crossing and -0.47 to -0.68 % at slow on the drawn core.

Holding pg longer at the right value made it worse, because the amplifier's integrator winds up meanwhile.

## Status

Open, on the pending list (crossed_startup_settling). The locked rows hold: 0.15 % at worst on the drawn core
at the locked corners, 0.46 % at worst in five mismatch samples there (doc/crossed_corners.md). A fix with
margin at the crossings needs the amplifier's power-up to land closer to its running state (the size of the
lift against y's own capacitance, or a faster charge of gn), which is a change to the drawn core and was not
made here.
