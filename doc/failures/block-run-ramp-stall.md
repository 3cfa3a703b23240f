# Block run stalled in the supply ramp

The model bench's block runs stopped once in 90 samples with 'timestep too small' at 1.06 us, on Q3
(xvbe.xq00) at tt, sample 2, 105 C. The supply had just reached 3.3 V and en was still low, so Q3 carried no
current. The same sample and temperature ran with a 0.5 us or a 1.5 us ramp, with en rising together with the
supply, and the states held later in the run agreed to six digits in every case. A smaller maximum step did
not help.

## Fix

coldtrim/blocks.py runs a session that stalls with 'timestep too small' once more with a 0.5 us ramp, and the
bench prints block_reruns, so a rerun is always visible. Any other ngspice failure, or a second stall, fails
the bench.
