# Integrator phase margin was 41 degrees with the macro's own loads

The integrator's first stability bench loaded out with 0.5 pF and sum with 0.3 pF and fed the steering's
current from a stand-in source. In the macro, out carries 40 fF of wire and the comparator's input, and sum
carries 30 fF and the steering's switches. With those loads, the real steering and comparator, and Iptat from a
real core, stability_int at tt crossed over near 25 MHz (24 to 27 MHz over the four held states of bs and
the comparator clock) and showed 41.3 degrees of margin. The fold and mirror poles lie close enough to that
frequency to take about 50 degrees.

## Fix

The integrator has 0.5 pF of cap_cmim from out to vss (XCO). The crossover returns to 8.5 to 8.9 MHz at tt and
the margin to 68.6 degrees. The cap adds no current, and the OTA charges it by 25 nA at the largest output
slope of a cycle, so the step response of the modulator is unchanged.
