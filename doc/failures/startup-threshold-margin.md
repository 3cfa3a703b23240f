# Start-up threshold left a margin of 1.25 when cold

The start-up block releases its kick once a copy of Iptat outruns a threshold sink, a stack of long NMOS with
their gates at avdd. The sink follows (avdd - Vt)^2 and the cold mobility, while Iptat is dVBE over rppd. The
two are furthest apart with fast MOS, rppd wcs, -40 C and 3.6 V, where the sink carried 0.291 uA against an
Iptat unit of 0.364 uA, a margin of 1.25. The kick then released late, and Iptat 20 us after enable was
0.39 % off its final value (the row allows 1 %).

## Fix

The stack has ten devices of 120 um instead of five, so the sink is halved (0.083 uA at tt). The smallest
margin is 2.49 at that point, and the largest sink against Iptat elsewhere leaves at least 3.0 at every other
crossing. The start-up row is 0.19 % there. The sink is also the current drawn once started, which falls by
the same amount.
