"""One die through production trim and over temperature, on the model with this sample's block runs."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from coldtrim import blocks, conversion, correction, model, spice, trim  # noqa: E402

# The die sits off 27 C on the tester, and the procedure is not told where.
TRIM_TEMPERATURE = 31.5
BLOCK_TEMPERATURES = [-40, TRIM_TEMPERATURE, 105]
CYCLES = 4096
WRITTEN_CONVERSIONS = 4
SWEEP_FROM, SWEEP_STEP, SWEEP_POINTS = -40.0, 5.0, 30


def counts_of(lines, expected, what):
    counts = [count for _, _, count, _ in model.conversions(lines)]
    if len(counts) != expected:
        raise model.ModelError(f"the {what} ran {len(counts)} conversions, not {expected}")
    return counts


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--held", action="store_true",
                        help="mirror pair 0 held on the 1I node through trim and sweep, as without DEM")
    parser.add_argument("--mismatch", choices=blocks.GROUPS,
                        help="mismatch drawn on this group of devices alone, for the error budget")
    arguments = parser.parse_args()
    hold = arguments.held
    pairs = 1 if hold else blocks.PAIRS
    folder = Path(os.environ["SIGNOFF_DIR"])

    # BLOCK RUNS AND PARAMETERS
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    if arguments.mismatch:
        text = blocks.mismatch_only(netlist.read_text(), arguments.mismatch)
        netlist = folder / f"netlist_{arguments.mismatch}.spice"
        netlist.write_text(text)
    held, reruns = blocks.run(os.environ["SIGNOFF_HEADER"], netlist, BLOCK_TEMPERATURES, folder,
                              pin_temperatures=[TRIM_TEMPERATURE])
    params = (folder / "model.params").resolve()
    model.write(model.parameters(held, TRIM_TEMPERATURE), params)
    binary = model.compile(folder / "model")

    # PRODUCTION TRIM
    # dVBE and VBE at the pins, and one conversion at code 32 for the code
    lines = model.simulate(binary, params, folder / "model", "trim", temp=TRIM_TEMPERATURE, pins=True,
                           vbe_pins=True, cycles=CYCLES, code=trim.CENTER_CODE, held_pair=hold)
    pins_swap0, pins_swap1 = model.pins(lines, pairs)
    die_c = trim.die_temperature(pins_swap0, pins_swap1)
    vbe_readings = model.vbe_pins(lines)
    spread = trim.spread(vbe_readings, die_c)
    read_c = trim.reading(counts_of(lines, 1, "trim"), CYCLES)
    code = trim.code(die_c, read_c)

    # four conversions at the written code
    lines = model.simulate(binary, params, folder / "model", "written", temp=TRIM_TEMPERATURE,
                           repeat=WRITTEN_CONVERSIONS, cycles=CYCLES, code=code, held_pair=hold)
    gain = trim.gain(counts_of(lines, WRITTEN_CONVERSIONS, "written code's trim"), CYCLES, die_c, spread)

    # TRIMMED SWEEP
    lines = model.simulate(binary, params, folder / "model", "sweep", temp=SWEEP_FROM, temp_step=SWEEP_STEP,
                           temps=SWEEP_POINTS, cycles=CYCLES, code=code, held_pair=hold)
    results = model.conversions(lines)
    if len(results) != SWEEP_POINTS:
        raise model.ModelError(f"the sweep ran {len(results)} conversions, not {SWEEP_POINTS}")
    errors = [conversion.temperature(count / CYCLES) - temp for temp, _, count, _ in results]
    corrected = [correction.temperature(count / CYCLES, gain, spread) - temp for temp, _, count, _ in results]
    with open(folder / "sweep.csv", "w") as stream:
        stream.write("temp_c,count,error_c,corrected_error_c\n")
        for (temp, _, count, _), error, fixed in zip(results, errors, corrected):
            stream.write(f"{temp:.2f},{count},{error:.6f},{fixed:.6f}\n")

    figures = {
        "trimmed_max_c": max(errors),
        "trimmed_min_c": min(errors),
        "corrected_max_c": max(corrected),
        "corrected_min_c": min(corrected),
        "untrimmed_c": read_c - TRIM_TEMPERATURE,
        "die_error_c": die_c - TRIM_TEMPERATURE,
        "trim_code": code,
        "vbe_error_mv": (sum(vbe_readings) / len(vbe_readings) - trim.vbe_typical(die_c)) * 1e3,
        "spread_c": spread,
        "gain_k": gain,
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
