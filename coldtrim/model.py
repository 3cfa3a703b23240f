"""Parameters of the real-number model from one sample's block runs, and its runs in Icarus."""

import math
import re
import subprocess
from pathlib import Path

from . import blocks, conversion, spice

T0_K = 300.15
CAP_F = 20e-12          # the integrator's 115 um square cap_cmim; the reading does not depend on it
SOURCES = ["model/model_run.sv", "model/cold_trim_rnm.sv", "rtl/ct_control.sv"]
STATE_INDEX = {(0, 0): 0, (0, 1): 1, (1, 0): 2, (1, 1): 3}


class ModelError(RuntimeError):
    pass


# FITS
def least_squares(basis_rows, values):
    """Coefficients c minimising |B c - v|, by the normal equations."""
    size = len(basis_rows[0])
    if len(basis_rows) < size:
        raise ModelError(f"{len(basis_rows)} points cannot fix {size} coefficients")
    matrix = [[sum(row[i] * row[j] for row in basis_rows) for j in range(size)] for i in range(size)]
    rhs = [sum(row[i] * value for row, value in zip(basis_rows, values)) for i in range(size)]
    return conversion.solve(matrix, rhs)


def quadratic(kelvins, values):
    rows = [[1.0, t - T0_K, (t - T0_K) ** 2] for t in kelvins]
    return least_squares(rows, values)


def vbe_form(kelvins, values):
    """VG0, VBE0 and eta of VBE = VG0 - (VG0 - VBE0) T/T0 - (eta - 1)(kT/q) ln(T/T0)."""
    rows, rhs = [], []
    for t, vbe in zip(kelvins, values):
        thermal = blocks.BOLTZMANN_Q * t * math.log(t / T0_K)
        # VBE + VT ln(T/T0) = VG0 (1 - T/T0) + VBE0 T/T0 - eta VT ln(T/T0)
        rows.append([1.0 - t / T0_K, t / T0_K, -thermal])
        rhs.append(vbe - thermal)
    return least_squares(rows, rhs)


def parameters(held, test_temperature=None):
    """The model's parameters, in the order of its parameter file."""
    temperatures = sorted({entry.temp_c for entry in held})
    if len(temperatures) < 3:
        raise ModelError(f"the fitted forms need block runs at three temperatures or more, got {temperatures}")
    by_state = {index: [] for index in range(4)}
    for entry in held:
        by_state[STATE_INDEX[(entry.chop, entry.swap)]].append(entry)

    lines = [("t0_k", T0_K)]
    fitted_n = {}
    for index in range(4):
        entries = sorted(by_state[index], key=lambda entry: entry.temp_c)
        kelvins = [entry.temp_c + blocks.KELVIN for entry in entries]
        n = quadratic(kelvins, [entry.dvbe / (blocks.BOLTZMANN_Q * t * math.log(5)) for entry, t in zip(entries, kelvins)])
        fitted_n[index] = n
        vos = quadratic(kelvins, [entry.v_input for entry in entries])
        conductance = quadratic(kelvins, [entry.i_ptat / (entry.dvbe + entry.v_input) for entry in entries])
        vbe = vbe_form(kelvins, [entry.vbe3 for entry in entries])
        r2 = quadratic(kelvins, [entry.vbe3 / entry.i_be for entry in entries])
        lines += [("n_c0", n[0]), ("n_c1", n[1]), ("n_c2", n[2]),
                  ("vos_c0", vos[0]), ("vos_c1", vos[1]), ("vos_c2", vos[2]),
                  ("g_c0", conductance[0]), ("g_c1", conductance[1]), ("g_c2", conductance[2]),
                  ("vg0", vbe[0]), ("vbe0", vbe[1]), ("eta", vbe[2]),
                  ("r2_c0", r2[0]), ("r2_c1", r2[1]), ("r2_c2", r2[2])]

    # test pins against the fitted dVBE at the tester's temperature
    for swap in (0, 1):
        readings = [entry for entry in held if entry.chop == 0 and entry.swap == swap and entry.pins is not None
                    and entry.temp_c == test_temperature]
        if test_temperature is None:
            lines.append(("pin_error", 0.0))
            continue
        if len(readings) != 1:
            raise ModelError(f"expected one test-pin reading in swap state {swap}, found {len(readings)}")
        entry = readings[0]
        t = entry.temp_c + blocks.KELVIN
        c0, c1, c2 = fitted_n[STATE_INDEX[(0, swap)]]
        core = (c0 + c1 * (t - T0_K) + c2 * (t - T0_K) ** 2) * blocks.BOLTZMANN_Q * t * math.log(5)
        lines.append(("pin_error", entry.pins - core))

    # test pins against Q3's VBE, read at the same instant
    for index in range(4):
        readings = [entry for entry in by_state[index] if entry.temp_c == test_temperature]
        if test_temperature is None:
            lines.append(("vbe_pin_error", 0.0))
            continue
        if len(readings) != 1:
            raise ModelError(f"expected one VBE reading at the pins in state {index}, found {len(readings)}")
        lines.append(("vbe_pin_error", readings[0].vbe_pins - readings[0].vbe3))

    kept, bypassed = ladder_segments(held)
    for segment in range(6):
        lines += [("segment_in", kept[segment]), ("segment_out", bypassed[segment])]

    # mirror pairs, each as its share of the mean pair's current at the 5I node's drain voltage
    kelvins = [temp + blocks.KELVIN for temp in temperatures]
    at = {entry.temp_c: entry for entry in held}
    shares = {temp: pair_shares(at[temp]) for temp in temperatures}
    for pair in range(blocks.PAIRS):
        weight = quadratic(kelvins, [shares[temp][pair] for temp in temperatures])
        lines += [("pair_c0", weight[0]), ("pair_c1", weight[1]), ("pair_c2", weight[2])]

    # each copy's change in the cycles after a DEM move
    for name in ("move_ptat", "move_be"):
        for cycle in range(blocks.MOVE_CYCLES):
            change = quadratic(kelvins, [getattr(at[temp], name)[cycle] for temp in temperatures])
            lines += [(f"{name}_c0", change[0]), (f"{name}_c1", change[1]), (f"{name}_c2", change[2])]

    lines += [("cap_f", CAP_F), ("comparator_offset", 0.0)]
    return lines


# MIRROR SHARES
# Pairs 2 to 5 sit on the 5I node in both positions that the block runs hold, so their sum carries pair 0's
# current on the 5I node over to the position in which pairs 1 to 5 were read there. Each entry is one of
# state 00, whose copies the move's changes are relative to.
def pair_shares(entry):
    """Each mirror pair's current on the 5I node over the mean pair's."""
    common = sum(entry.pairs[2:]) / sum(entry.moved[2:])
    currents = [entry.moved[0] * common] + entry.pairs[1:]
    return [current * blocks.PAIRS / sum(currents) for current in currents]


def drain_step(entry):
    """How much more current pairs 0 and 1 carry on the 1I node than on the 5I node, relative."""
    common = sum(entry.pairs[2:]) / sum(entry.moved[2:])
    return (entry.pairs[0] / (entry.moved[0] * common) - 1, entry.moved[1] * common / entry.pairs[1] - 1)


def move_charge(entry, cycle_s=blocks.CYCLE):
    """The charge that one DEM move adds to the Iptat and Ibe copies, with each copy steered in throughout, C."""
    return (sum(entry.move_ptat) * entry.i_ptat * cycle_s, sum(entry.move_be) * entry.i_be * cycle_s)


def ladder_segments(held):
    """Each segment over R2 and the ladder at code 32, kept (in) and bypassed, averaged over the runs."""
    kept, bypassed = [[] for _ in range(6)], [[] for _ in range(6)]
    for entry in held:
        current32, drops32 = entry.ladder["32"]
        current31, drops31 = entry.ladder["31"]
        if current32 <= 0 or current31 <= 0:
            raise ModelError(f"ladder current is not positive at {entry.temp_c} C")
        total = entry.r2_top / current32
        for segment in range(6):
            at32 = drops32[segment] / current32 / total
            at31 = drops31[segment] / current31 / total
            (kept if segment == 5 else bypassed)[segment].append(at32)
            (bypassed if segment == 5 else kept)[segment].append(at31)
    return ([sum(values) / len(values) for values in kept], [sum(values) / len(values) for values in bypassed])


def ladder(segments, code):
    """R2 and the ladder at a code over their value at code 32, as the model computes it."""
    kept, bypassed = segments
    ratio = 1.0 - kept[5] - sum(bypassed[:5])
    return ratio + sum(kept[k] if code >> k & 1 else bypassed[k] for k in range(6))


def write(lines, path, header=None):
    text = "".join(f"{name} {value:.12e}\n" for name, value in lines)
    Path(path).write_text((f"{header}\n" if header else "") + text)


# ICARUS
def compile(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder.resolve() / "model_run.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary)] + [str(spice.ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def simulate(binary, params, folder, name, **plusargs):
    """One vvp run; returns its lines. A run that does not reach its end raises."""
    arguments = [f"+params={params}"]
    for key, value in plusargs.items():
        if value is not False:
            arguments.append(f"+{key}" if value is True else f"+{key}={value}")
    result = subprocess.run(["vvp", "-n", str(binary)] + arguments, capture_output=True, text=True,
                            cwd=folder, timeout=3600)
    log = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(log)
    if result.returncode != 0 or "model_run: done" not in log:
        said = [line for line in log.splitlines() if line.startswith(("model:", "model_run:"))]
        raise ModelError(f"model run {name} failed: {(said or log.strip().splitlines() or ['no output'])[-1]}")
    return log.splitlines()


CONVERSION = re.compile(r"conversion temp_c = (\S+) cycles = (\d+) count = (\d+) level = (\S+)")
EDGE = re.compile(r"edge (\d+) ([01]) (\S+)")


def conversions(lines):
    found = []
    for line in lines:
        match = CONVERSION.match(line)
        if match:
            found.append((float(match[1]), int(match[2]), int(match[3]), float(match[4])))
    if not found:
        raise ModelError("the model run printed no conversion")
    return found


def edges(lines):
    """Decisions and integrator levels of each counted edge, in order."""
    bits, levels = [], []
    for line in lines:
        match = EDGE.match(line)
        if match:
            bits.append(int(match[2]))
            levels.append(float(match[3]))
    return bits, levels


def vbe_pins(lines):
    """The test pins with Q3's VBE on them, in chop and swap states 00, 01, 10 and 11."""
    found = spice.values("\n".join(lines))
    try:
        return [found[f"pins_vbe_chop{state[0]}_swap{state[1]}"] for state in blocks.STATES]
    except KeyError as error:
        raise ModelError(f"the model run printed no {error}") from error


def pins(lines, pairs=blocks.PAIRS):
    """The test pins with each of the first pairs mirror pairs on the 1I node, in swap states 0 and 1."""
    found = spice.values("\n".join(lines))
    try:
        return tuple([found[f"pins_swap{swap}_pair{pair}"] for pair in range(pairs)] for swap in (0, 1))
    except KeyError as error:
        raise ModelError(f"the model run printed no {error}") from error
