# Residue read from the output carried the virtual-ground step

The integrator's summing node moves by about +-13 mV with the direction of the steered current, because the OTA's
input pair needs I/gm of differential input to carry the 0.5 uA. An integrator output read at the end of a
conversion therefore carried +-13 mV that depended on the last decision. That is about 1e-4 of mu at N = 256.

## Fix

The conversion bench reads the charge across the feedback cap, v(out) - v(sum), at every edge, and the residue
and the steps a and b come from that difference.
