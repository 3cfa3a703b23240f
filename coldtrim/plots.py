"""Datasheet curves from one signoff run's folders: trimmed error, mu and supply current."""

import argparse
import csv
import json
import re
import statistics
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from . import conversion  # noqa: E402

CORNERS = ["tt", "slow", "fast"]
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:red"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class PlotError(ValueError):
    pass


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    return found


def sweeps(spec, corner, column="error_c"):
    """Trimmed error of each sample of the model bench, by temperature, in one reading."""
    folders = sorted(spec.glob(f"model/{corner}_sample_*"))
    if not folders:
        raise PlotError(f"no model bench samples for {corner} under {spec}")
    errors = {}
    for folder in folders:
        path = folder / "sweep.csv"
        if not path.exists():
            raise PlotError(f"{path} is missing")
        with open(path) as stream:
            for row in csv.DictReader(stream):
                if column not in row:
                    raise PlotError(f"{path} has no column {column}")
                errors.setdefault(float(row["temp_c"]), []).append(float(row[column]))
    return len(folders), errors


def trimmed_error(spec, image):
    """The specification's reading and the corrected one, from the same dice."""
    fig, panels = plt.subplots(1, 2, figsize=(8.0, 3.6), sharey=True)
    readings = [("error_c", "Specification's reading"), ("corrected_error_c", "Corrected reading (k, c)")]
    for axes, (column, title) in zip(panels, readings):
        for corner in CORNERS:
            samples, errors = sweeps(spec, corner, column)
            temps = sorted(errors)
            mean = [statistics.mean(errors[t]) for t in temps]
            sigma = [statistics.stdev(errors[t]) for t in temps]
            axes.plot(temps, mean, color=COLOURS[corner], label=f"{corner}, mean of {samples}")
            axes.fill_between(temps, [m - 3 * s for m, s in zip(mean, sigma)],
                              [m + 3 * s for m, s in zip(mean, sigma)], color=COLOURS[corner], alpha=0.2, linewidth=0)
        for bound in (-2, 2):
            axes.axhline(bound, color="black", linewidth=0.8, linestyle="--")
        for bound in (-0.5, 0.5):
            axes.axhline(bound, color="grey", linewidth=0.8, linestyle=":")
        axes.set_xlabel("Temperature (C)")
        axes.set_title(title, fontsize=10)
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("Error after trim (C)")
    panels[0].legend(fontsize=8)
    fig.suptitle("Model, 4096-cycle conversions, trimmed at 31.5 C, band of 3 sigma", fontsize=10)
    fig.tight_layout()
    fig.savefig(image, dpi=100)


def mu(spec, image):
    data = json.loads(conversion.FIT_FILE.read_text())
    points = data["points"]
    fig, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot([p["temp_c"] for p in points], [p["mu"] for p in points], "o-", color="tab:blue",
              label="tt block runs (conversion fit)")
    for folder in sorted(spec.glob("conversion/*")):
        log = folder / "command.log"
        if not log.exists():
            raise PlotError(f"{log} is missing")
        found = figures(log)
        corner = folder.name.split("_")[0]
        temp = float(folder.name.split("_temp_")[1]) if "_temp_" in folder.name else {"tt": 27, "slow": -40, "fast": 105}[corner]
        if "mu" not in found:
            raise PlotError(f"{log} has no mu")
        axes.plot([temp], [found["mu"]], "s", color=COLOURS.get(corner, "black"), label=f"{corner}, whole circuit")
    handles, labels = axes.get_legend_handles_labels()
    unique = dict(zip(labels, handles))
    axes.legend(unique.values(), unique.keys(), fontsize=8)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Bitstream mean mu")
    axes.set_title("Bitstream mean at trim code 32")
    axes.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(image, dpi=100)


def supply(spec, image):
    """Both supply figures at each corner the supply bench ran."""
    converting, powered_down = {}, {}
    for corner in CORNERS:
        log = spec / "supply" / corner / "run.log"
        if log.exists():
            found = figures(log)
            converting[corner] = found["converting_ua"]
            powered_down[corner] = found["powerdown_ua"]
    if not converting:
        raise PlotError(f"no supply bench runs under {spec}")
    corners = list(converting)
    colours = [COLOURS[c] for c in corners]
    fig, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.0))
    left.bar(corners, [converting[c] for c in corners], color=colours)
    left.axhline(80, color="black", linestyle="--", linewidth=0.8)
    left.set_ylabel("Converting (uA)")
    right.bar(corners, [powered_down[c] for c in corners], color=colours)
    right.axhline(1, color="black", linestyle="--", linewidth=0.8)
    right.set_ylabel("Powered down (uA)")
    fig.suptitle("Supply current, avdd and dvdd, whole circuit")
    fig.tight_layout()
    fig.savefig(image, dpi=100)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="a signoff run's folder, for example build/signoff/cold_trim")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    spec = Path(arguments.run) / "spec"
    out = Path(arguments.out)
    trimmed_error(spec, out / "trimmed_error.png")
    mu(spec, out / "mu.png")
    supply(spec, out / "supply.png")


if __name__ == "__main__":
    main()
