"""ngspice runs of the command benches, on the header and netlist that signoff writes for each run."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SimulationError(RuntimeError):
    pass


def kit():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (root / "models" / "cornerMOShv.lib").exists():
        raise SimulationError(f"kit models not found under {root}")
    return root


def run(deck_text, folder, name="run", timeout=1800):
    """Run a deck with one thread in folder; returns the log text. A failed run raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = folder / ".spiceinit"
    osdi = sorted((kit() / "osdi").glob("*.osdi"))
    init.write_text("\n".join(["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in osdi]) + "\n")
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=timeout)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise SimulationError(f"ngspice did not run: {error}") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines() if line.lower().startswith("error") or "Timestep too small" in line]
    if result.returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck}: {(bad or ['exit code %d' % result.returncode])[0]}")
    return log


def values(log):
    """The `name = number` lines of a log."""
    found = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().isidentifier():
            try:
                found[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                continue
    return found
