"""Block runs of one sample: the PTAT core and the VBE converter held in the four chop and swap states."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

DECK = spice.ROOT / "benches" / "blocks.sp"
STATES = ("00", "01", "10", "11")      # chop, swap, in the order they are held
SEGMENTS = 6
STEP = 0.1e-6
EDGE = 10e-9

# SCHEDULE
# Each state is held until the loop has settled and is read just before it ends. The first hold includes
# the start-up. Holds of 30 us left the amplifier's input 2 uV short of a run that started in each state
# (0.005 % of Iptat), and 45 us agree within 0.001 %. Code 31 follows the last state, and the pins are read
# in both swap states at the end.
HOLDS = [("00", 0, 70e-6), ("01", 70e-6, 115e-6), ("10", 115e-6, 160e-6), ("11", 160e-6, 205e-6)]
LADDER = (205e-6, 210e-6)
PINS = [("00", 210e-6, 220e-6), ("01", 220e-6, 230e-6)]
READ_BEFORE_END = 0.5e-6

# A session that stalls with 'timestep too small' while the supply ramps, with every block still off, is run
# again with a faster ramp. It was seen once in 90 samples (tt, 105 C, Q3 at zero current before en), and the
# held states agreed with the slower ramp's to every printed digit wherever both ran.
RAMPS = ["1u", "0.5u"]

BOLTZMANN_Q = 8.617333262e-5           # k/q, V/K
KELVIN = 273.15


class BlockError(ValueError):
    pass


def _pwl(levels):
    """A PWL of {vdd} and 0 from (time, level) steps, with 10 ns edges."""
    points = [f"0 {{{levels[0][1]}*vdd}}"]
    for (time, level), (_, previous) in zip(levels[1:], levels):
        if level != previous:
            points.append(f"{time * 1e6:g}u {{{previous}*vdd}} {(time + EDGE) * 1e6:g}u {{{level}*vdd}}")
    return "pwl(" + " ".join(points) + ")"


def schedule():
    """Sources for the chop, swap, code and test lines."""
    windows = HOLDS + [("11", *LADDER)] + PINS
    chop = [(start, int(state[0])) for state, start, _ in windows]
    swap = [(start, int(state[1])) for state, start, _ in windows]
    code31 = [(0, 0), (LADDER[0], 1)]
    test = [(0, 0), (PINS[0][1], 1)]
    lines = []
    for name, levels in (("chop", chop), ("swap", swap), ("code31", code31), ("test", test)):
        inverse = [(time, 1 - level) for time, level in levels]
        lines += [f"V{name} {name}_source 0 {_pwl(levels)}", f"R{name} {name}_source {name} 1k",
                  f"V{name}b {name}b_source 0 {_pwl(inverse)}", f"R{name}b {name}b_source {name}b 1k"]
    lines = [line.replace("code31b", "code32") for line in lines]
    return "\n".join(lines)


def control(temperatures, pin_temperatures=()):
    """The run section of the deck: one transient for each temperature, in one session."""
    lines = []
    for index, temp in enumerate(temperatures):
        pins = temp in pin_temperatures
        stop = PINS[-1][2] if pins else LADDER[1]
        lines += ["reset", f"option temp={temp:g}", f"tran {STEP:g} {stop:g} 0 1u uic", "linearize"]
        names = []

        def at(time):
            return round((time - READ_BEFORE_END) / STEP)

        for state, _, end in HOLDS:
            key = f"{index}_{state}"
            sign = -1 if state[1] == "1" else 1
            k = at(end)
            lines += [
                f"let i_ptat_{key} = i(vsum)[{k}]",
                f"let i_be_{key} = -i(vdump)[{k}]",
                f"let v_input_{key} = v(xcore.sp)[{k}] - v(xcore.sn)[{k}]",
                f"let dvbe_{key} = {sign}*(v(db)[{k}] - v(da)[{k}])",
                f"let vbe3_{key} = v(xvbe.vbe)[{k}]",
                f"let r2_top_{key} = v(xvbe.top)[{k}]",
            ]
            names += [f"{name}_{key}" for name in ("i_ptat", "i_be", "v_input", "dvbe", "vbe3", "r2_top")]

        nodes = ["ladin", "xtrim.n5", "xtrim.n4", "xtrim.n3", "xtrim.n2", "xtrim.n1"]
        for code, k in (("32", at(HOLDS[-1][2])), ("31", at(LADDER[1]))):
            key = f"{code}_{index}"
            lines.append(f"let i_ladder_{key} = i(vladder)[{k}]")
            names.append(f"i_ladder_{key}")
            for segment in range(SEGMENTS):
                upper = nodes[SEGMENTS - 1 - segment]
                lower = f"v({nodes[SEGMENTS - segment]})[{k}]" if segment > 0 else "0"
                lines.append(f"let segment{segment}_{key} = v({upper})[{k}] - {lower}")
                names.append(f"segment{segment}_{key}")

        if pins:
            for state, _, end in PINS:
                sign = -1 if state[1] == "1" else 1
                k = at(end)
                lines.append(f"let pins_{index}_{state} = {sign}*(v(dvbe_p)[{k}] - v(dvbe_n)[{k}])")
                names.append(f"pins_{index}_{state}")
        lines += [f'echo "{name} = $&{name}"' for name in names]
        lines.append("destroy all")
    return "\n".join(lines)


def deck(header, netlist, temperatures, pin_temperatures=(), ramp=RAMPS[0]):
    """Header and netlist files from signoff, with the block deck's circuit and its runs."""
    body = [f".param ramp={ramp}" if line.startswith(".param ramp=") else line
            for line in DECK.read_text().splitlines()]
    body[body.index("* SCHEDULE")] = "* SCHEDULE\n" + schedule()
    runs = body.index("* RUNS")
    return "\n".join([body[0], f".include {header}", f".include {netlist}", *body[1:runs],
                      control(temperatures, pin_temperatures), *body[runs + 1:]]) + "\n"


@dataclass
class Held:
    """One state at one temperature."""
    temp_c: float
    chop: int
    swap: int
    i_ptat: float
    i_be: float
    v_input: float
    dvbe: float
    vbe3: float
    r2_top: float
    ladder: dict = field(default_factory=dict)     # code -> (current, [segment drops 0..5])
    pins: float = None


def parse(log, temperatures, pin_temperatures=()):
    found = spice.values(log)
    held = []
    for index, temp in enumerate(temperatures):
        for state in STATES:
            key = f"{index}_{state}"
            try:
                entry = Held(temp, int(state[0]), int(state[1]), *(found[f"{name}_{key}"] for name in
                             ("i_ptat", "i_be", "v_input", "dvbe", "vbe3", "r2_top")))
                for code in ("32", "31"):
                    entry.ladder[code] = (found[f"i_ladder_{code}_{index}"],
                                          [found[f"segment{segment}_{code}_{index}"] for segment in range(SEGMENTS)])
                if temp in pin_temperatures and state[0] == "0":
                    entry.pins = found[f"pins_{key}"]
            except KeyError as error:
                raise BlockError(f"the block runs printed no {error}") from error
            for name in ("i_ptat", "i_be", "dvbe", "vbe3"):
                value = getattr(entry, name)
                if not math.isfinite(value) or value <= 0:
                    raise BlockError(f"{name} of state {state} at {temp} C is {value}")
            held.append(entry)
    return held


def run(header, netlist, temperatures, folder, pin_temperatures=(), name="blocks"):
    """Held states of every temperature, and the number of sessions that were run again."""
    for attempt, ramp in enumerate(RAMPS):
        try:
            log = spice.run(deck(header, netlist, temperatures, pin_temperatures, ramp), Path(folder),
                            name if attempt == 0 else f"{name}_ramp{attempt}")
            return parse(log, temperatures, pin_temperatures), attempt
        except spice.SimulationError as error:
            if "Timestep too small" not in str(error) or attempt == len(RAMPS) - 1:
                raise
