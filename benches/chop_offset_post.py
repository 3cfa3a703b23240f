"""Residual amplifier offset after chopping and swapping, from the four held states."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from coldtrim import chop_offset  # noqa: E402
from coldtrim.spice import values  # noqa: E402


def main():
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.exists():
        raise chop_offset.OffsetError(f"simulator log {log} is missing")
    found = values(log.read_text())
    states = []
    for chop in (0, 1):
        for swap in (0, 1):
            key = f"{chop}{swap}"
            try:
                states.append(chop_offset.HeldState(chop, swap, found[f"i_ptat_{key}"], found[f"i_be_{key}"],
                                                    found[f"v_input_{key}"], found[f"dvbe_{key}"]))
            except KeyError as error:
                raise chop_offset.OffsetError(f"{log} lacks {error}") from error
    print(f"residual_uv = {chop_offset.residual(states) * 1e6:.6g}")
    print(f"even_order_uv = {chop_offset.even_order(states) * 1e6:.6g}")
    inputs = [state.v_input for state in states]
    print(f"v_input_spread_uv = {(max(inputs) - min(inputs)) * 1e6:.6g}")


if __name__ == "__main__":
    try:
        main()
    except chop_offset.OffsetError as error:
        print(f"chop_offset_post: {error}", file=sys.stderr)
        sys.exit(1)
