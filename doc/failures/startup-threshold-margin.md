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

## Next

A threshold that follows Iptat's own dependence needs a bias that exists before the core starts, so the
next attempt is a sink that scales with rppd (a long rppd in series with the stack), checked against the
chop_offset and supply transients at the cold crossings before it lands.
