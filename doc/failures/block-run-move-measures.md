# DEM move's charge lost at linearize

The block runs first measured each cycle's charge after the DEM move with `meas tran ... integ` and printed it
with the other figures after `linearize`. The measures are scalars in the transient's plot, so `linearize`
warned that it could not interpolate them and left them behind, and every `echo` of them failed with 'no such
variable'. `echo` also gives six digits, which leaves the drain step between the 1I and 5I nodes (60 to
110 ppm of a pair's current) with one or two.

## Fix

Each measure is printed and removed (`unlet`) right after it runs, before `linearize`, and every figure of
the block runs is printed with `print` under `set numdgt=10`, which gives ten digits. A measure that fails
leaves no line, and the block runs then stop on the missing figure.
