"""Direct ngspice runs on the kit for block simulations outside the sign-off tool."""

import os
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {
    "tt": {"mos": "mos_tt", "res": "res_typ", "cap": "cap_typ", "hbt": "hbt_typ", "dio": "dio_tt", "vdd": 3.3, "vdd_lo": 1.2, "temp": 27},
    "slow": {"mos": "mos_ss", "res": "res_wcs", "cap": "cap_wcs", "hbt": "hbt_wcs", "dio": "dio_ss", "vdd": 3.0, "vdd_lo": 1.08, "temp": -40},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "cap": "cap_bcs", "hbt": "hbt_bcs", "dio": "dio_ff", "vdd": 3.6, "vdd_lo": 1.32, "temp": 105},
}


class SimulationError(RuntimeError):
    pass


def kit():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (root / "models" / "cornerMOShv.lib").exists():
        raise SimulationError(f"kit models not found under {root}")
    return root


def header(corner, temp=None):
    settings = CORNERS[corner]
    models = kit() / "models"
    lines = [
        f".lib {models}/cornerMOSlv.lib {settings['mos']}",
        f".lib {models}/cornerMOShv.lib {settings['mos']}",
        f".lib {models}/cornerRES.lib {settings['res']}",
        f".lib {models}/cornerCAP.lib {settings['cap']}",
        f".lib {models}/cornerHBT.lib {settings['hbt']}",
        f".lib {models}/cornerDIO.lib {settings['dio']}",
        ".option reltol=1e-4 method=gear",
        f".temp {settings['temp'] if temp is None else temp}",
        f".param vdd={settings['vdd']} vdd_lo={settings['vdd_lo']}",
    ]
    return "\n".join(lines) + "\n"


def run(deck_text, folder, name="run"):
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
                                capture_output=True, text=True, timeout=1800)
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


def scratch():
    return Path(tempfile.mkdtemp(prefix="coldtrim-"))
