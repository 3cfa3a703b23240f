"""Reading of the whole-circuit conversion: count plus residue, through the fixed conversion."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from coldtrim import conversion, reading, waveform  # noqa: E402
from coldtrim.spice import values  # noqa: E402

CYCLES = 256
LOGIC_THRESHOLD = 0.6
RESET_SETTLE = 50e-9


def figures(folder, temperature):
    """The transistors' reading of conversion.dat and ct_control's count in run.log."""
    times, columns = waveform.read(folder / "conversion.dat", ["clk", "bs", "rst_int", "out", "vcm", "sum"])

    # conversion window
    edges = reading.rising_edges(times, columns["clk"], LOGIC_THRESHOLD)
    released = [t for t in reading.rising_edges(times, [-v for v in columns["rst_int"]], -LOGIC_THRESHOLD)]
    if not released:
        raise reading.ReadingError("rst_int never falls, so no conversion ran")
    before = [edge for edge in edges if edge < released[0]]
    if not before:
        raise reading.ReadingError("no clock edge precedes the release of rst_int")
    start = before[-1]
    window = [edge for edge in edges if edge >= start][:CYCLES + 1]
    if len(window) != CYCLES + 1:
        raise reading.ReadingError(f"found {len(window) - 1} cycles after reset, expected {CYCLES}")

    # decisions and integrator
    bits = reading.decisions(times, columns["bs"], window[1:], LOGIC_THRESHOLD)
    # The virtual ground moves with the direction of the steered current, so the charge is read across the cap
    across = [out - node for out, node in zip(columns["out"], columns["sum"])]
    levels = [reading.sample(times, across, edge) for edge in window]
    levels[0] = reading.sample(times, across, released[0] + RESET_SETTLE)
    step_ptat, step_be = reading.steps(bits, levels)

    # The product reads ct_control's counter, so the reading does too, checked against the sampled decisions
    logged = values((folder / "run.log").read_text())
    if "rtl_count" not in logged:
        raise reading.ReadingError("run.log has no rtl_count from ct_control")
    count = int(logged["rtl_count"])
    if count != sum(bits):
        raise reading.ReadingError(f"ct_control counted {count} ones where bs held {sum(bits)} at the clock edges")
    result = reading.reading(count, CYCLES, levels[0], levels[-1], step_ptat, step_be)
    celsius = conversion.temperature(result.mu)

    inside = [value - vcm for t, value, vcm in zip(times, columns["out"], columns["vcm"]) if window[0] <= t <= window[-1]]
    decision = [value for t, value in zip(times, columns["bs"]) if window[0] <= t <= window[-1]]
    return {
        "error_c": celsius - temperature,
        "reading_c": celsius,
        "mu": result.mu,
        "n1": result.count,
        "residue": result.residue,
        "step_a_v": step_ptat,
        "step_b_v": step_be,
        "out_above_vcm_v": max(inside),
        "out_below_vcm_v": -min(inside),
        "bs_max_v": max(decision),
        "bs_min_v": min(decision),
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for name, value in figures(folder, float(os.environ["SIGNOFF_TEMP"])).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (reading.ReadingError, conversion.ConversionError, waveform.WaveformError, KeyError, OSError) as error:
        print(f"conversion_post: {error}", file=sys.stderr)
        sys.exit(1)
