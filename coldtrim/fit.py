"""Generator of the fixed conversion, the pins' n(T) and VBE, the trim's step table and the model's typical parameters.

Run by `make fit` as the command of the fit bench at the typical corner. The PTAT core and the VBE
converter are held in the four chop and swap states over temperature, with the tester's 1 GOhm meter on
the pins. The bitstream mean of each temperature is the mean of the four states' DC currents, as a
conversion averages them, and T = c0 + c1 mu + c2 mu^2 is fitted through it.
"""

import json
import math
import os
import sys
from pathlib import Path

from . import blocks, conversion, model, spice, trim

TEMPERATURES = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 85, 105]
STEP_TEMPERATURE = 27
GENERATED = "make fit (python3 -m coldtrim.fit as the fit bench's command); do not edit"


def mean_mu(entries):
    return sum(entry.i_ptat / (entry.i_ptat + entry.i_be) for entry in entries) / len(entries)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    held, reruns = blocks.run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], TEMPERATURES, folder,
                      pin_temperatures=TEMPERATURES)
    at = {temp: [entry for entry in held if entry.temp_c == temp] for temp in TEMPERATURES}

    # CONVERSION
    mus = [mean_mu(at[temp]) for temp in TEMPERATURES]
    coefficients = conversion.fit(mus, TEMPERATURES)
    errors = [conversion.temperature(mu, coefficients) - temp for mu, temp in zip(mus, TEMPERATURES)]
    (folder / "conversion_fit.json").write_text(json.dumps({
        "generated_by": GENERATED,
        "source": "typical corner, ptat_core and vbe_conv held in the four chop and swap states, trim code 32",
        "form": "T[C] = c0 + c1*mu + c2*mu^2",
        "coefficients": coefficients,
        "points": [{"temp_c": temp, "mu": mu, "fit_error_c": error} for temp, mu, error in zip(TEMPERATURES, mus, errors)],
    }, indent=2) + "\n")

    # EMISSION COEFFICIENT AT THE PINS
    kelvins, emissions = [], []
    for temp in TEMPERATURES:
        readings = {entry.swap: entry.pins for entry in at[temp] if entry.chop == 0}
        dvbe = (readings[0] + readings[1]) / 2
        kelvin = temp + blocks.KELVIN
        kelvins.append(kelvin)
        emissions.append(dvbe / (blocks.BOLTZMANN_Q * kelvin * math.log(5)))
    emission = model.quadratic(kelvins, emissions)
    fit = (emission, model.T0_K)
    pin_errors = [trim.die_temperature([n * blocks.BOLTZMANN_Q * k * math.log(5)], [-n * blocks.BOLTZMANN_Q * k * math.log(5)], fit)
                  - (k - blocks.KELVIN) for n, k in zip(emissions, kelvins)]
    (folder / "dvbe_fit.json").write_text(json.dumps({
        "generated_by": GENERATED,
        "source": "typical corner, dVBE at the test pins through a 1 GOhm meter, mean of both swap states",
        "form": "dVBE = n(T) (kT/q) ln5, n(T) = c0 + c1*(T - t0_k) + c2*(T - t0_k)^2, T in K",
        "t0_k": model.T0_K,
        "coefficients": emission,
        "points": [{"temp_c": k - blocks.KELVIN, "n": n, "fit_error_c": error} for k, n, error in zip(kelvins, emissions, pin_errors)],
    }, indent=2) + "\n")

    # Q3'S VBE AT THE PINS
    # The mean of the four chop and swap states, as the tester reads it
    vbes = [sum(entry.vbe_pins for entry in at[temp]) / len(at[temp]) for temp in TEMPERATURES]
    vbe_form = model.vbe_form(kelvins, vbes)
    vbe_fit = lambda kelvin: (vbe_form[0] - (vbe_form[0] - vbe_form[1]) * kelvin / model.T0_K
                              - (vbe_form[2] - 1) * blocks.BOLTZMANN_Q * kelvin * math.log(kelvin / model.T0_K))
    vbe_errors = [vbe_fit(kelvin) - vbe for kelvin, vbe in zip(kelvins, vbes)]
    (folder / "vbe_fit.json").write_text(json.dumps({
        "generated_by": GENERATED,
        "source": "typical corner, Q3's VBE at the test pins through a 1 GOhm meter, mean of the four chop and swap states",
        "form": "VBE = vg0 - (vg0 - vbe0) T/t0_k - (eta - 1)(kT/q) ln(T/t0_k), T in K",
        "t0_k": model.T0_K,
        "coefficients": vbe_form,
        "points": [{"temp_c": temp, "vbe_v": vbe, "fit_error_v": error} for temp, vbe, error in zip(TEMPERATURES, vbes, vbe_errors)],
    }, indent=2) + "\n")

    # STEP TABLE
    lines = model.parameters(held, STEP_TEMPERATURE)
    segments = model.ladder_segments(held)
    ladder = lambda code: model.ladder(segments, code)
    entries = at[STEP_TEMPERATURE]
    i_ptat = sum(entry.i_ptat for entry in entries) / len(entries)
    i_be = sum(entry.i_be for entry in entries) / len(entries)
    base = conversion.temperature(i_ptat / (i_ptat + i_be / ladder(trim.CENTER_CODE)), coefficients)
    shifts = [conversion.temperature(i_ptat / (i_ptat + i_be / ladder(code)), coefficients) - base for code in range(trim.CODES)]
    (folder / "trim_steps.json").write_text(json.dumps({
        "generated_by": GENERATED,
        "source": f"typical corner, {STEP_TEMPERATURE} C, ladder segments from the block runs at codes 32 and 31",
        "shift_c": shifts,
    }, indent=2) + "\n")

    # TYPICAL MODEL PARAMETERS
    model.write(lines, folder / "typical.params", f"# generated by {GENERATED}; typical corner, no mismatch")

    print(f"block_reruns = {reruns}")
    print(f"conversion_fit_error_c = {max(abs(error) for error in errors):.6g}")
    print(f"dvbe_fit_error_c = {max(abs(error) for error in pin_errors):.6g}")
    print(f"vbe_fit_error_uv = {max(abs(error) for error in vbe_errors) * 1e6:.6g}")
    print(f"step_c = {(shifts[-1] - shifts[0]) / (trim.CODES - 1):.6g}")
    print(f"code0_c = {shifts[0]:.6g}")
    print(f"code63_c = {shifts[-1]:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, blocks.BlockError, model.ModelError, conversion.ConversionError, trim.TrimError,
            spice.SimulationError) as error:
        print(f"fit: {error}", file=sys.stderr)
        sys.exit(1)
