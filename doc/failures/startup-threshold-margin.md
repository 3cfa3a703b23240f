# Start-up threshold leaves a margin of 1.25 when cold

The start-up block releases its kick once a copy of Iptat outruns a threshold sink, a stack of five long NMOS
with their gates at avdd. The sink follows (avdd - Vt)^2 and the cold mobility, while Iptat is dVBE over rppd.
The two are furthest apart with fast MOS, rppd wcs, -40 C and 3.6 V, where the sink carries 0.291 uA against
an Iptat unit of 0.364 uA, a margin of 1.25. The kick then releases late, and Iptat 20 us after enable is
0.39 % off its final value (the row allows 1 %). ff_m40c_3v6, tt_m40c_3v6 and ff_wcs_m40c give 1.5 to 1.6.

## Attempt

A stack of ten devices halved the sink (0.083 uA at tt) and gave a margin of at least 2.49 at every crossing,
with the startup row at 0.19 % at the worst point. With that sink, chop_offset's power-up transient stopped
with 'timestep too small' at 4.1 us in its first held state at tt_m40c_3v0 and ss_bcs_m40c, where the
five-device stack runs to the end. The change was taken back, and the thin margin is open.

## Fix

The threshold sink is now a weak-inversion pair over rppd: XNS, 40 times as wide as the diode XNR that carries
a reference current Ib, with 0.94 MOhm under its source. Its current I obeys I*RS = n*VT*ln(40*Ib/I), a
thermal voltage over rppd like Iptat itself, and Ib only enters through the logarithm. The startup bench now
measures the threshold directly: a second copy of the block on its own supply, with its pg swept at DC, gives
the unit current at which the kick falls, and threshold_margin is the final unit current over it.

The threshold sits at 13 to 19 % of the final unit current over the twelve crossings and the locked corners,
so the margin is 5.2 to 7.5 (worst at ff_wcs_m40c_3v6), against 1.25 to 6.2 before. The block draws 0.13 uA
once started at tt, against 0.17 uA for the stack. The runs are listed in doc/crossed_corners.md.

The kick no longer ends at the threshold itself. In scratch runs of an earlier version that released it there,
the core was at 45 to 62 % of its final current, climbed the rest at the amplifier's own pace, and was still up
to 0.8 % off 20 us after en on the drawn core. The kick's pull-down
is long, so the kick falls only once sense has slewed to 1.8 to 2 V, which takes it close to the final
current.
