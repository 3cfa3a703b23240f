"""Whole-circuit conversion, then the model's conversion at the same point from block runs there."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from coldtrim import blocks, conversion, model, reading, spice, waveform  # noqa: E402
import conversion_post  # noqa: E402

CYCLES = 256
BLOCK_TEMPERATURES = [-40, 27, 105]
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# A run that stalls with 'timestep too small' while the supplies ramp, long before en rises, is run again with a
# 1 us ramp. It was seen once, at tt and -40 C at 0.36 us with every block still off, and ramps of 0.5 to 3 us
# all passed that point (doc/failures/conversion-ramp-stall.md).
RAMPS = ["2u", "1u"]
RAMP_END = 2e-6


def whole_deck(folder, ramp=RAMPS[0], bench="conversion.sp"):
    """A whole-circuit deck with the rig inlined, on signoff's header and netlist and the kit's standard cells."""
    root = spice.ROOT
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
    if not cells.exists():
        raise spice.SimulationError(f"standard cells not found at {cells}")
    shutil.copy(root / "build" / "ct_cosim.vvp", folder / "ct_cosim.vvp")
    rig = (root / "benches" / "macro_rig.inc").read_text()
    rig = rig.replace(".include spice/cold_trim.spice", f".include {root / 'spice' / 'cold_trim.spice'}")
    rig = rig.replace("$ROOT/build/ct_cosim.vvp", "./ct_cosim.vvp").replace("pwl(0 0 2u ", f"pwl(0 0 {ramp} ")
    lines = (root / "benches" / bench).read_text().splitlines()
    body = [rig if line.strip() == ".include benches/macro_rig.inc" else line for line in lines[1:]]
    return "\n".join([lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".include {cells}", *body]) + "\n"


def held_control(folder):
    """ct_control for d_cosim with mirror pair 0 kept on the 1I node, in place of the copy of build/."""
    root = spice.ROOT
    command = ["iverilog", "-g2012", "-DHELD_PAIR", "-o", str(folder / "ct_cosim.vvp"),
               str(root / "benches" / "ct_cosim.v"), str(root / "rtl" / "ct_control.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimulationError(f"iverilog failed on the held ct_cosim: {result.stderr.strip()}")


def run_whole(folder, bench="conversion.sp", hold=False):
    """The whole-circuit deck, run once more with the faster ramp if it stalls in the ramp; the log and reruns."""
    for attempt, ramp in enumerate(RAMPS):
        try:
            deck = whole_deck(folder, ramp, bench)
            if hold:
                held_control(folder)
            return spice.run(deck, folder, "run", timeout=5400), attempt
        except spice.SimulationError as error:
            stalled = re.search(r"Timestep too small; time = ([-+.0-9eE]+)", str(error))
            if not stalled or float(stalled[1]) >= RAMP_END or attempt == len(RAMPS) - 1:
                raise
            (folder / "run.log").rename(folder / "run_ramp_stall.log")


def model_reading(folder, temperature, hold=False):
    """Block runs at three temperatures with this corner's header, then 256 cycles of the model."""
    temperatures = sorted(set(BLOCK_TEMPERATURES) | {temperature})
    held, reruns = blocks.run(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], temperatures, folder)
    params = folder / "model.params"
    model.write(model.parameters(held), params)
    binary = model.compile(folder / "model")
    lines = model.simulate(binary, params.resolve(), folder / "model", "conversion", temp=temperature,
                           cycles=CYCLES, edges=True, held_pair=hold)
    (_, _, count, _), = model.conversions(lines)
    bits, levels = model.edges(lines)
    if len(bits) != CYCLES or sum(bits) != count:
        raise reading.ReadingError(f"the model's edge record holds {len(bits)} decisions and {sum(bits)} ones, "
                                   f"its count is {count}")
    levels = [0.0] + levels
    step_ptat, step_be = reading.steps(bits, levels)
    result = reading.reading(count, CYCLES, levels[0], levels[-1], step_ptat, step_be)
    at_temperature = next(entry for entry in held if entry.temp_c == temperature)
    move = {"move_ptat_fc": model.move_charge(at_temperature)[0] * 1e15,
            "move_be_fc": model.move_charge(at_temperature)[1] * 1e15,
            "drain_step_ppm": model.drain_step(at_temperature)[0] * 1e6}
    return result, conversion.temperature(result.mu), reruns, move


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--held", action="store_true",
                        help="mirror pair 0 held on the 1I node in the whole circuit and the model, as without DEM")
    hold = parser.parse_args().held
    folder = Path(os.environ["SIGNOFF_DIR"])
    temperature = float(os.environ["SIGNOFF_TEMP"])

    # TRANSISTORS
    _, reruns = run_whole(folder, hold=hold)
    figures = conversion_post.figures(folder, temperature)
    figures["ramp_reruns"] = reruns

    # MODEL AT THE SAME POINT
    result, celsius, block_reruns, move = model_reading(folder, temperature, hold)
    figures.update({
        "model_reading_c": celsius,
        "model_mu": result.mu,
        "model_n1": result.count,
        "diff_c": celsius - figures["reading_c"],
        "block_reruns": block_reruns,
        **move,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, spice.SimulationError, blocks.BlockError, model.ModelError, reading.ReadingError,
            conversion.ConversionError, waveform.WaveformError, OSError) as error:
        print(f"conversion: {error}", file=sys.stderr)
        sys.exit(1)
