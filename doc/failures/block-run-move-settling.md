# DEM move placed before the loop had settled

The first trial put the block runs' DEM move 30 us into the first hold. Start-up had not settled there:
Iptat was still 0.11 % below its final value at tt, 105 C, and the move's charge read 1.31e-14 C against
1.06e-14 C for a move made later in the same run. With the move at 49.5 us, where start-up is within about
20 ppm, the loop still rang after it for about 20 us, and 20 us after the move Ibe was 29 ppm and Iptat 9 ppm
away from a run without the move.

## Fix

The move comes at 49.5 us, three clock cycles of charge are measured after it, and the first hold ends at
80 us in place of 70 us. Its state is then read 30 us after the move, where Iptat and Ibe are within 5 ppm of
a run without it (1 ppm at 40 us). The other holds follow 10 us later.
