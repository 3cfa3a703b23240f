"""One die through production trim and over temperature, on the model with this sample's block runs."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from coldtrim import blocks, conversion, model, spice, trim  # noqa: E402

# The die sits off 27 C on the tester, and the procedure is not told where.
TRIM_TEMPERATURE = 31.5
BLOCK_TEMPERATURES = [-40, TRIM_TEMPERATURE, 105]
CYCLES = 4096
TRIM_CONVERSIONS = 4
SWEEP_FROM, SWEEP_STEP, SWEEP_POINTS = -40.0, 5.0, 30


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--held", action="store_true",
                        help="mirror pair 0 held on the 1I node through trim and sweep, as without DEM")
    hold = parser.parse_args().held
    pairs = 1 if hold else blocks.PAIRS
    folder = Path(os.environ["SIGNOFF_DIR"])

    # BLOCK RUNS AND PARAMETERS
    held, reruns = blocks.run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], BLOCK_TEMPERATURES, folder,
                      pin_temperatures=[TRIM_TEMPERATURE])
    params = (folder / "model.params").resolve()
    model.write(model.parameters(held, TRIM_TEMPERATURE), params)
    binary = model.compile(folder / "model")

    # PRODUCTION TRIM
    lines = model.simulate(binary, params, folder / "model", "trim", temp=TRIM_TEMPERATURE, pins=True,
                           repeat=TRIM_CONVERSIONS, cycles=CYCLES, code=trim.CENTER_CODE, held_pair=hold)
    pins_swap0, pins_swap1 = model.pins(lines, pairs)
    die_c = trim.die_temperature(pins_swap0, pins_swap1)
    counts = [count for _, _, count, _ in model.conversions(lines)]
    if len(counts) != TRIM_CONVERSIONS:
        raise model.ModelError(f"the trim ran {len(counts)} conversions, not {TRIM_CONVERSIONS}")
    read_c = trim.reading(counts, CYCLES)
    code = trim.code(die_c, read_c)

    # TRIMMED SWEEP
    lines = model.simulate(binary, params, folder / "model", "sweep", temp=SWEEP_FROM, temp_step=SWEEP_STEP,
                           temps=SWEEP_POINTS, cycles=CYCLES, code=code, held_pair=hold)
    results = model.conversions(lines)
    if len(results) != SWEEP_POINTS:
        raise model.ModelError(f"the sweep ran {len(results)} conversions, not {SWEEP_POINTS}")
    errors = [conversion.temperature(count / CYCLES) - temp for temp, _, count, _ in results]
    with open(folder / "sweep.csv", "w") as stream:
        stream.write("temp_c,count,error_c\n")
        for (temp, _, count, _), error in zip(results, errors):
            stream.write(f"{temp:.2f},{count},{error:.6f}\n")

    figures = {
        "trimmed_max_c": max(errors),
        "trimmed_min_c": min(errors),
        "untrimmed_c": read_c - TRIM_TEMPERATURE,
        "die_error_c": die_c - TRIM_TEMPERATURE,
        "trim_code": code,
        "block_reruns": reruns,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, spice.SimulationError, blocks.BlockError, model.ModelError, trim.TrimError,
            conversion.ConversionError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
