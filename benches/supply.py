"""Macro supply current waking, converting 16 cycles and powered down, as the conversion bench runs its deck."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from coldtrim import spice  # noqa: E402
import conversion  # noqa: E402

FIGURES = ("converting_ua", "powerdown_ua")


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    log, reruns = conversion.run_whole(folder, "supply.sp")
    found = spice.values(log)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise spice.SimulationError(f"the supply deck printed no {', '.join(missing)}")
    for name in FIGURES:
        print(f"{name} = {found[name]:.6g}")
    print(f"ramp_reruns = {reruns}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, spice.SimulationError, OSError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
