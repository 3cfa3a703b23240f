"""dVBE against (k/q) ln5 at the bench temperature, and the meter's load on it."""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from coldtrim.spice import values  # noqa: E402

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.exists():
        raise ValueError(f"simulator log {log} is missing")
    found = values(log.read_text())
    try:
        # swap = 1 exchanges the diodes, so the pins read -dVBE there
        loaded = (found["dvbe_meter_swap0"] - found["dvbe_meter_swap1"]) / 2
        open_circuit = (found["dvbe_open_swap0"] - found["dvbe_open_swap1"]) / 2
        kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    except KeyError as error:
        raise ValueError(f"missing {error} in {log} or the environment") from error
    if loaded <= 0:
        raise ValueError(f"dVBE at the test pins is {loaded} V, so the swap or the pins are wrong")
    ideal = BOLTZMANN_OVER_Q * kelvin * math.log(5)
    print(f"ratio_err_pct = {100 * (loaded / ideal - 1):.6g}")
    print(f"meter_load_uv = {1e6 * (loaded - open_circuit):.6g}")


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        print(f"dvbe_post: {error}", file=sys.stderr)
        sys.exit(1)
