"""Generator of conversion_fit.json: the fixed second-order conversion from typical block simulations.

Run by `make fit`. It simulates the PTAT core and the VBE converter held in the four chop and swap
states at the typical corner over temperature, takes mu from the modulator's DC currents, averages
the four states as a conversion does, and fits T = c0 + c1 mu + c2 mu^2.
"""

import argparse
import json
from pathlib import Path

from . import chop_offset, conversion, spice

TEMPERATURES = [-40, -25, -10, 5, 27, 45, 65, 85, 105]
BLOCKS = ["ptat_core", "chop_amp", "startup", "vbe_conv", "trim_ladder", "test_mux", "steering"]
DECK = spice.ROOT / "benches" / "chop_offset.sp"


def held_deck(corner, temp):
    lines = DECK.read_text().splitlines()
    includes = [f".include {spice.ROOT / 'spice' / (block + '.spice')}" for block in BLOCKS]
    return "\n".join([lines[0], spice.header(corner, temp), *includes, *lines[1:]]) + "\n"


def block_mu(corner, temp, folder):
    found = spice.values(spice.run(held_deck(corner, temp), folder, f"held_{corner}_{temp}"))
    states = []
    for key in ("00", "01", "10", "11"):
        try:
            states.append(chop_offset.mu(found[f"i_ptat_{key}"], found[f"i_be_{key}"]))
        except KeyError as error:
            raise spice.SimulationError(f"block run at {temp} C printed no {error}") from error
    return sum(states) / len(states)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(conversion.FIT_FILE))
    arguments = parser.parse_args()
    folder = spice.scratch()
    mus = [block_mu("tt", temp, folder) for temp in TEMPERATURES]
    coefficients = conversion.fit(mus, TEMPERATURES)
    residuals = [conversion.temperature(mu, coefficients) - temp for mu, temp in zip(mus, TEMPERATURES)]
    data = {
        "generated_by": "make fit (python3 -m coldtrim.fit); do not edit",
        "source": "typical corner, ptat_core and vbe_conv held in the four chop and swap states, trim code 32",
        "form": "T[C] = c0 + c1*mu + c2*mu^2",
        "coefficients": coefficients,
        "points": [{"temp_c": temp, "mu": mu, "fit_error_c": error} for temp, mu, error in zip(TEMPERATURES, mus, residuals)],
    }
    Path(arguments.out).write_text(json.dumps(data, indent=2) + "\n")
    print(f"wrote {arguments.out}; largest fit error {max(abs(error) for error in residuals):.3f} C")


if __name__ == "__main__":
    main()
