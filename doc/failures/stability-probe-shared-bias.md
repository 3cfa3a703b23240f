# VBE loop probe read 42 degrees when its two copies shared one core

stability_vbe used to measure the two injections of the Middlebrook probe on two copies of vbe_conv, each
biased by its own stand-in diode and current source. When both copies took Iptat from one real ptat_core, the
voltage injection on one copy reached pg through the Cgd of the second-stage loads and moved the other copy.
The combined loop gain then read 41.8 degrees at fast and 363 degrees with 74 dB of DC gain at slow, neither of
them a property of the converter.

## Fix

The bench has one vbe_conv on one real core, and the two injections run one after the other at the same
operating point, as in stability_ptat. The loop gain then includes the real path through pg, and reads 73.5,
69.8 and 73.4 degrees at tt, slow and fast.
