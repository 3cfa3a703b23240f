"""Production trim: die temperature from the tester's dVBE, the code from the step table, then k and c."""

import json
import math
from pathlib import Path

from . import conversion

DVBE_FIT_FILE = Path(__file__).with_name("dvbe_fit.json")
STEP_FILE = Path(__file__).with_name("trim_steps.json")
VBE_FIT_FILE = Path(__file__).with_name("vbe_fit.json")
BOLTZMANN_Q = 8.617333262e-5
KELVIN = 273.15
CENTER_CODE = 32
CODES = 64
VBE_LIMIT_V = 0.012     # largest |VBE - VBE_typ| at the trim
GAIN_LIMIT = 0.03       # largest |k - 1|
VBE_STATES = ("00", "01", "10", "11")


class TrimError(ValueError):
    pass


def _load(path, key, length=None):
    try:
        data = json.loads(Path(path).read_text())
        values = [float(value) for value in data[key]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise TrimError(f"cannot read {key} from {path}: {error}") from error
    if length is not None and len(values) != length:
        raise TrimError(f"{path}: {key} has {len(values)} entries, expected {length}")
    return values, data


def emission(path=DVBE_FIT_FILE):
    """n(T) = c0 + c1 (T - T0) + c2 (T - T0)^2 of the pins' dVBE, and T0 in kelvin."""
    coefficients, data = _load(path, "coefficients", 3)
    try:
        return coefficients, float(data["t0_k"])
    except (KeyError, TypeError, ValueError) as error:
        raise TrimError(f"{path}: no t0_k") from error


def vbe_form(path=VBE_FIT_FILE):
    """vg0, vbe0 and eta of the typical four-state VBE at the pins, and T0 in kelvin."""
    coefficients, data = _load(path, "coefficients", 3)
    try:
        t0 = float(data["t0_k"])
    except (KeyError, TypeError, ValueError) as error:
        raise TrimError(f"{path}: no t0_k") from error
    if not all(math.isfinite(value) for value in coefficients) or not (math.isfinite(t0) and t0 > 0):
        raise TrimError(f"{path}: coefficients {coefficients} and t0_k {t0} do not give a VBE")
    return coefficients, t0


def steps(path=STEP_FILE):
    """Reading shift of each code against code 32 at the trim temperature, C."""
    shifts, _ = _load(path, "shift_c", CODES)
    if any(later <= earlier for earlier, later in zip(shifts, shifts[1:])):
        raise TrimError(f"{path}: the step table is not monotonic")
    return shifts


def die_temperature(pins_swap0, pins_swap1, fit=None):
    """Solve dVBE = n(T)(kT/q)ln5 for T in C, dVBE the mean magnitude of every reading in both swap states.

    Each argument holds one reading per mirror pair on the 1I node, so the mirror's mismatch averages out.
    """
    (c0, c1, c2), t0 = fit if fit is not None else emission()
    pins_swap0, pins_swap1 = list(pins_swap0), list(pins_swap1)
    if not pins_swap0 or len(pins_swap0) != len(pins_swap1):
        raise TrimError(f"{len(pins_swap0)} and {len(pins_swap1)} pin readings in the two swap states")
    if not all(reading > 0 for reading in pins_swap0) or not all(reading < 0 for reading in pins_swap1):
        raise TrimError(f"pin readings {pins_swap0} and {pins_swap1} V do not change sign with the swap")
    dvbe = (sum(pins_swap0) - sum(pins_swap1)) / (2 * len(pins_swap0))
    kelvin = dvbe / (BOLTZMANN_Q * math.log(5) * c0)
    for _ in range(50):
        x = kelvin - t0
        n = c0 + c1 * x + c2 * x * x
        slope = BOLTZMANN_Q * math.log(5) * (n + kelvin * (c1 + 2 * c2 * x))
        change = (n * BOLTZMANN_Q * kelvin * math.log(5) - dvbe) / slope
        kelvin -= change
        if abs(change) < 1e-9:
            return kelvin - KELVIN
    raise TrimError(f"dVBE of {dvbe} V gives no temperature")


def reading(counts, cycles, coefficients=None):
    """The product's reading of averaged count-only conversions, C."""
    if not counts or any(not 0 <= count <= cycles for count in counts):
        raise TrimError(f"counts {counts} do not fit in {cycles} cycles")
    return conversion.temperature(sum(counts) / (len(counts) * cycles), coefficients)


def code(die_c, read_c, shifts=None):
    """The code whose shift best cancels the reading's error; an error beyond the ends fails."""
    shifts = shifts if shifts is not None else steps()
    wanted = die_c - read_c
    half_step = (shifts[-1] - shifts[0]) / (CODES - 1) / 2
    if not shifts[0] - half_step <= wanted <= shifts[-1] + half_step:
        raise TrimError(f"reading is {-wanted:+.2f} C off, beyond the trim's {shifts[0]:+.2f} to {shifts[-1]:+.2f} C")
    return min(range(CODES), key=lambda candidate: abs(shifts[candidate] - wanted))


# SPREAD AND GAIN
def vbe_typical(celsius, form=None):
    """VBE_typ in volts, the typical mean of the four chop and swap states at the pins."""
    (vg0, vbe0, eta), t0 = form if form is not None else vbe_form()
    kelvin = celsius + KELVIN
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise TrimError(f"die temperature {celsius} C gives no VBE")
    return vg0 - (vg0 - vbe0) * kelvin / t0 - (eta - 1) * BOLTZMANN_Q * kelvin * math.log(kelvin / t0)


def x_typical(celsius, coefficients=None):
    """X_typ = 1/mu_typ - 1, with mu_typ the mean that the fixed conversion reads as celsius."""
    try:
        mu = conversion.mu_of(celsius, coefficients)
    except conversion.ConversionError as error:
        raise TrimError(f"die temperature {celsius} C has no typical reading: {error}") from error
    return 1 / mu - 1


def spread(vbe_readings, die_c, form=None, coefficients=None):
    """c, the constant that Q3's VBE spread adds to X; a VBE beyond VBE_LIMIT_V of typical is rejected."""
    try:
        readings = [float(value) for value in vbe_readings]
    except (TypeError, ValueError) as error:
        raise TrimError(f"VBE readings {vbe_readings} are not numbers: {error}") from error
    if len(readings) != len(VBE_STATES):
        raise TrimError(f"{len(readings)} VBE readings at the pins, expected one in each of the states {VBE_STATES}")
    if not all(math.isfinite(value) and value > 0 for value in readings):
        raise TrimError(f"VBE readings {readings} V are not all finite and positive")

    # the four states cancel the diodes' area mismatch (swap) and the held amplifier's offset (chop)
    vbe = sum(readings) / len(readings)
    typical = vbe_typical(die_c, form)
    if abs(vbe - typical) > VBE_LIMIT_V:
        raise TrimError(f"die rejected: VBE of {vbe * 1e3:.2f} mV lies {(vbe - typical) * 1e3:+.2f} mV from the "
                        f"typical {typical * 1e3:.2f} mV at {die_c:.2f} C, beyond the bound of "
                        f"{VBE_LIMIT_V * 1e3:.0f} mV")
    return (vbe - typical) * x_typical(die_c, coefficients) / typical


def gain(counts, cycles, die_c, c, coefficients=None):
    """k, from the conversions at the written code; a k beyond GAIN_LIMIT of 1 is rejected."""
    counts = list(counts)
    if not counts or not cycles > 0 or any(not 0 <= count <= cycles for count in counts):
        raise TrimError(f"counts {counts} do not fit in {cycles} cycles")
    mu = sum(counts) / (len(counts) * cycles)
    if not 0 < mu < 1:
        raise TrimError(f"counts {counts} of {cycles} cycles give a mean of {mu}, which has no X")
    if not math.isfinite(c):
        raise TrimError(f"spread c = {c} is not finite")

    measured = 1 / mu - 1
    k = (x_typical(die_c, coefficients) + c) / measured
    if abs(k - 1) > GAIN_LIMIT:
        raise TrimError(f"die rejected: gain k = {k:.4f} lies {(k - 1) * 100:+.2f} % from 1, beyond the bound of "
                        f"{GAIN_LIMIT * 100:.0f} %")
    return k
