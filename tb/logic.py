"""Runs the ct_control testbench and the reset test in Icarus, and prints their figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUNS = {
    "ct_control_tb": (["tb/ct_control_tb.sv", "model/cold_trim_rnm.sv", "rtl/ct_control.sv"], "failures"),
    "reset_test": (["tb/reset_test.sv", "rtl/ct_control.sv"], "reset_unknowns"),
}
SHOWN = re.compile(r"^(FAIL|UNKNOWN) ")


class LogicError(RuntimeError):
    pass


def figure(text, name):
    """The count printed once as 'name = N' in a run's output."""
    lines = re.findall(rf"(?m)^{name} = (.*)$", text)
    if len(lines) != 1:
        raise LogicError(f"'{name} = N' was printed {len(lines)} times, not once")
    if not re.fullmatch(r"\d+", lines[0].strip()):
        raise LogicError(f"'{name} = {lines[0].strip()}' is not a count")
    return int(lines[0])


def run(folder, name, params):
    sources, figure_name = RUNS[name]
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), *(str(ROOT / source) for source in sources)],
                              capture_output=True, text=True)
    if compiled.returncode:
        (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
        raise LogicError(f"iverilog failed on {name}: {(compiled.stderr or compiled.stdout).strip()[:400]}")

    simulated = subprocess.run(["vvp", "-n", str(image), f"+params={params}"], cwd=folder, capture_output=True, text=True)
    log.write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode:
        raise LogicError(f"vvp stopped with status {simulated.returncode} on {name}; see {log}")
    for line in simulated.stdout.splitlines():
        if SHOWN.match(line):
            print(line)
    return figure_name, figure(simulated.stdout, figure_name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", default="model/typical.params", help="model parameter file, from the project root")
    arguments = parser.parse_args()

    params = Path(arguments.params)
    params = params if params.is_absolute() else ROOT / params
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        if not params.is_file():
            raise LogicError(f"no model parameter file {params}")
        figures = [run(folder, name, params) for name in RUNS]
    except LogicError as error:
        sys.exit(f"logic: {error}")
    for name, value in figures:
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
