"""Block runs of one sample: the PTAT core and the VBE converter held in the four chop and swap states."""

import math
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

DECK = spice.ROOT / "benches" / "blocks.sp"
STATES = ("00", "01", "10", "11")      # chop, swap
SEGMENTS = 6
STEP = 0.2e-6
SETTLED = 78e-6                        # code 32, before the code moves at 80 us
CODE31 = 88e-6
PINS = 99e-6
STOP = 100e-6

BOLTZMANN_Q = 8.617333262e-5           # k/q, V/K
KELVIN = 273.15


class BlockError(ValueError):
    pass


def control(temperatures, pin_temperatures=()):
    """The run section of the deck: one transient for each temperature and state, in one session."""
    lines = []
    for index, temp in enumerate(temperatures):
        for state in STATES:
            chop, swap = state
            pins = temp in pin_temperatures and chop == "0"
            lines += [
                f"alterparam chopv={chop}",
                f"alterparam swapv={swap}",
                f"alterparam testv={1 if pins else 0}",
                "reset",
                f"option temp={temp:g}",
                f"tran {STEP:g} {STOP:g} 0 2u uic",
                "linearize",
            ]
            key = f"{index}_{state}"
            sign = -1 if swap == "1" else 1
            at = round(SETTLED / STEP)
            lines += [
                f"let i_ptat_{key} = i(vsum)[{at}]",
                f"let i_be_{key} = -i(vdump)[{at}]",
                f"let v_input_{key} = v(xcore.sp)[{at}] - v(xcore.sn)[{at}]",
                f"let dvbe_{key} = {sign}*(v(db)[{at}] - v(da)[{at}])",
                f"let vbe3_{key} = v(xvbe.vbe)[{at}]",
                f"let r2_top_{key} = v(xvbe.top)[{at}]",
            ]
            names = [f"i_ptat_{key}", f"i_be_{key}", f"v_input_{key}", f"dvbe_{key}", f"vbe3_{key}", f"r2_top_{key}"]
            for code, time in (("32", SETTLED), ("31", CODE31)):
                at = round(time / STEP)
                nodes = ["ladin", "xtrim.n5", "xtrim.n4", "xtrim.n3", "xtrim.n2", "xtrim.n1"]
                lines.append(f"let i_ladder_{code}_{key} = i(vladder)[{at}]")
                names.append(f"i_ladder_{code}_{key}")
                for segment in range(SEGMENTS):
                    upper = nodes[SEGMENTS - 1 - segment]
                    lower = f"v({nodes[SEGMENTS - segment]})[{at}]" if segment > 0 else "0"
                    lines.append(f"let segment{segment}_{code}_{key} = v({upper})[{at}] - {lower}")
                    names.append(f"segment{segment}_{code}_{key}")
            if pins:
                at = round(PINS / STEP)
                lines.append(f"let pins_{key} = {sign}*(v(dvbe_p)[{at}] - v(dvbe_n)[{at}])")
                names.append(f"pins_{key}")
            lines += [f'echo "{name} = $&{name}"' for name in names]
            lines.append("destroy all")
    return "\n".join(lines)


def deck(header, netlist, temperatures, pin_temperatures=()):
    """Header and netlist files from signoff, with the block deck's circuit and its runs."""
    body = DECK.read_text().splitlines()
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
                    entry.ladder[code] = (found[f"i_ladder_{code}_{key}"],
                                          [found[f"segment{segment}_{code}_{key}"] for segment in range(SEGMENTS)])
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
    log = spice.run(deck(header, netlist, temperatures, pin_temperatures), Path(folder), name)
    return parse(log, temperatures, pin_temperatures)
