"""Block runs of one sample: the PTAT core and the VBE converter held in the four chop and swap states."""

import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import spice

DECK = spice.ROOT / "benches" / "blocks.sp"
STATES = ("00", "01", "10", "11")      # chop, swap, in the order they are held
SEGMENTS = 6
PAIRS = 6                              # mirror pairs; the deck holds pair 1, then pair 0, on the 1I node
STEP = 0.1e-6
EDGE = 10e-9

# SCHEDULE
# Each state is held until the loop has settled and is read just before it ends. The first hold includes
# the start-up. Holds of 30 us left the amplifier's input 2 uV short of a run that started in each state
# (0.005 % of Iptat), and 45 us agree within 0.001 %. Code 31 follows the last state, and dVBE is read at the
# pins in both swap states at the end.
# Q3's VBE is on the pins through every hold, so each state gives its pin reading with no time of its own. The
# meter then draws 0.7 nA of Q3's 2 uA, which moves VBE by 9 uV and the reading by about 0.002 C.
HOLDS = [("00", 0, 80e-6), ("01", 80e-6, 125e-6), ("10", 125e-6, 170e-6), ("11", 170e-6, 215e-6)]
LADDER = (215e-6, 220e-6)
PINS = [("00", 220e-6, 230e-6), ("01", 230e-6, 240e-6)]
READ_BEFORE_END = 0.5e-6

# DEM MOVE
# Pair 1 feeds the 1I node through the start-up and pair 0 from the move on, which comes three clock cycles
# before the first hold is read. Each pair's current is read just before the move, and the charge of the
# steering's two copies in each of the three cycles after it. Start-up has settled to about 20 ppm at the move.
# The loop rings after it for about 20 us, and the first hold is 10 us longer than the others so that its
# state is read with Iptat and Ibe within 5 ppm of a run without the move.
CYCLE = 10e-6                          # the 100 kHz bench clock
MOVE_CYCLES = 3
MOVE = HOLDS[0][2] - READ_BEFORE_END - MOVE_CYCLES * CYCLE
LOGIC_EDGE = 0.3e-9                    # ct_control's lines into the output cells, as the rig's bridge

# A session that stalls with 'timestep too small' while the supply ramps, with every block still off, is run
# again with a faster ramp. It was seen once in 90 samples (tt, 105 C, Q3 at zero current before en), and the
# held states agreed with the slower ramp's to every printed digit wherever both ran.
RAMPS = ["1u", "0.5u"]

BOLTZMANN_Q = 8.617333262e-5           # k/q, V/K
KELVIN = 273.15
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class BlockError(ValueError):
    pass


# MIRROR UNITS
# Each pair's current is read from its two units' drain currents, found in the netlist by their drain net
# (p0 to p5) and gate (pg). The drawn core's extraction names its instances X0, X1, ..., so the names
# come from whichever netlist signoff hands over.
def mirror_units(netlist_text):
    """Instance names of each mirror pair's two units in the subcircuit ptat_core, pair by pair."""
    lines, inside = [], False
    for raw in netlist_text.lower().splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith(".subckt"):
            inside = line.split()[1:2] == ["ptat_core"]
        elif line.startswith(".ends"):
            inside = False
        elif inside and line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif inside and line.startswith("x"):
            lines.append(line)
    units = [[] for _ in range(PAIRS)]
    for line in lines:
        words = line.split()
        if len(words) > 5 and words[5] == "sg13_hv_pmos" and words[2] == "pg":
            drain = words[1]
            if drain[:1] == "p" and drain[1:].isdigit() and int(drain[1:]) < PAIRS:
                units[int(drain[1:])].append(words[0])
    for pair, found in enumerate(units):
        if len(found) != 2:
            raise BlockError(f"ptat_core has {len(found)} mirror units on p{pair}, not two")
    return units


# MISMATCH BY GROUP
# The error budget runs the model bench with mismatch on one group of devices alone. Every other kit device gets
# mm_ok=0, which turns its draw off and moves the later instances' draws, so a group's figures compare with
# the whole run's by their statistics, never die by die.
MATCHED = ("sg13_hv_nmos", "sg13_hv_pmos", "npn13g2", "rppd", "cap_cmim")
GROUPS = ("mirror", "q3")


def statements(netlist_text):
    """Each statement of a netlist as one line, with its continuations joined."""
    lines = []
    for raw in netlist_text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw)
    return lines


def mismatch_only(netlist_text, group):
    """The netlist with every matched kit device but those of one group drawn without mismatch."""
    if group not in GROUPS:
        raise BlockError(f"no device group {group}; the groups are {', '.join(GROUPS)}")
    kept = set()
    if group == "mirror":
        kept = {("ptat_core", name) for pair in mirror_units(netlist_text) for name in pair}
    out, cell, found = [], None, 0
    for line in statements(netlist_text):
        words = line.split(";")[0].lower().split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        elif words[:1] == [".ends"]:
            cell = None
        elif words and words[0].startswith("x") and cell is not None:
            model = next((word for word in words[1:] if "=" not in word and word in MATCHED), None)
            if model is not None:
                if group == "q3" and cell == "vbe_conv" and model == "npn13g2":
                    kept.add((cell, words[0]))
                if (cell, words[0]) in kept:
                    found += 1
                else:
                    line = line.split(";")[0].rstrip() + " mm_ok=0"
        out.append(line)
    wanted = 12 if group == "mirror" else 16
    if found != wanted:
        raise BlockError(f"found {found} devices of the group {group} in the netlist, not {wanted}")
    return "\n".join(out) + "\n"


def unit_current(instance):
    """The ngspice vector of a mirror unit's drain current in the block deck."""
    return f"@n.xcore.{instance}.nsg13_hv_pmos[ids]"


def _pwl(levels, supply="vdd", edge=EDGE):
    """A PWL of the supply and 0 from (time, level) steps."""
    points = [f"0 {{{levels[0][1]}*{supply}}}"]
    for (time, level), (_, previous) in zip(levels[1:], levels):
        if level != previous:
            points.append(f"{time * 1e6:g}u {{{previous}*{supply}}} {(time + edge) * 1e6:.7g}u {{{level}*{supply}}}")
    return "pwl(" + " ".join(points) + ")"


def schedule():
    """Sources for the chop, swap, code, test and DEM lines."""
    windows = HOLDS + [("11", *LADDER)] + PINS
    chop = [(start, int(state[0])) for state, start, _ in windows]
    swap = [(start, int(state[1])) for state, start, _ in windows]
    code31 = [(0, 0), (LADDER[0], 1)]
    test = [(0, 1)]
    vbe = [(0, 1), (PINS[0][1], 0)]
    lines = []
    for name, levels in (("chop", chop), ("swap", swap), ("code31", code31), ("test", test), ("sel", vbe)):
        inverse = [(time, 1 - level) for time, level in levels]
        lines += [f"V{name} {name}_source 0 {_pwl(levels)}", f"R{name} {name}_source {name} 1k",
                  f"V{name}b {name}b_source 0 {_pwl(inverse)}", f"R{name}b {name}b_source {name}b 1k"]
    lines = [line.replace("code31b", "code32") for line in lines]

    # the output cells invert, so each logic line is low while its pair holds the 1I node
    for pair, levels in ((0, [(0, 1), (MOVE, 0)]), (1, [(0, 0), (MOVE, 1)])):
        lines.append(f"Vdemlogic{pair} dem_logic{pair} 0 {_pwl(levels, 'vdd_lo', LOGIC_EDGE)}")
    return "\n".join(lines)


SAVED = ["i(vsum)", "i(vdump)", "i(vladder)", "v(xcore.sp)", "v(xcore.sn)", "v(da)", "v(db)", "v(dvbe_p)",
         "v(dvbe_n)", "v(vbe)", "v(xvbe.top)", "v(ladin)", "v(xtrim.n5)", "v(xtrim.n4)", "v(xtrim.n3)",
         "v(xtrim.n2)", "v(xtrim.n1)"]


def control(temperatures, units, pin_temperatures=()):
    """The run section of the deck: one transient for each temperature, in one session."""
    # Each transient starts from its own initial conditions, so no reset is needed between temperatures. A reset
    # would load the circuit again, about a tenth of the block runs' CPU time, and drop the save list.
    currents = [unit_current(instance) for pair in units for instance in pair]
    # print gives numdgt digits where echo gives six, too few for the drain step of about 100 ppm
    lines = ["set numdgt=10", "save " + " ".join(SAVED + currents)]
    for index, temp in enumerate(temperatures):
        pins = temp in pin_temperatures
        stop = PINS[-1][2] if pins else LADDER[1]
        lines += [f"option temp={temp:g}", f"tran {STEP:g} {stop:g} 0 1u uic"]
        names = []

        # The move's charge is integrated over every time point, so it is printed and dropped before the
        # vectors are linearized, which cannot interpolate a scalar.
        for cycle in range(MOVE_CYCLES):
            start, end = MOVE + cycle * CYCLE, MOVE + (cycle + 1) * CYCLE
            for name, vector in (("move_ptat", "i(vsum)"), ("move_be", "i(vdump)")):
                key = f"{name}{cycle}_{index}"
                lines += [f"meas tran {key} integ {vector} from={start:.9g} to={end:.9g}", f"print {key}",
                          f"unlet {key}"]
        lines.append("linearize")

        # each pair's current, just before the move and at the end of the first hold
        for label, time in (("moved", MOVE), ("pair", HOLDS[0][2])):
            k = round((time - READ_BEFORE_END) / STEP)
            for pair, instances in enumerate(units):
                terms = []
                for unit, instance in enumerate(instances):
                    lines.append(f"let unit_{pair}_{unit} = {unit_current(instance)}")
                    terms.append(f"unit_{pair}_{unit}[{k}]")
                lines.append(f"let {label}{pair}_{index} = " + " + ".join(terms))
                names.append(f"{label}{pair}_{index}")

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
                f"let vbe3_{key} = v(vbe)[{k}]",
                f"let r2_top_{key} = v(xvbe.top)[{k}]",
                f"let vbe_pins_{key} = v(dvbe_p)[{k}] - v(dvbe_n)[{k}]",
            ]
            names += [f"{name}_{key}" for name in ("i_ptat", "i_be", "v_input", "dvbe", "vbe3", "r2_top", "vbe_pins")]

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
        lines += [f"print {name}" for name in names]
        lines.append("destroy all")
    return "\n".join(lines)


def deck(header, netlist, temperatures, pin_temperatures=(), ramp=RAMPS[0]):
    """Header and netlist files from signoff, with the block deck's circuit and its runs."""
    body = [f".param ramp={ramp}" if line.startswith(".param ramp=") else line
            for line in DECK.read_text().splitlines()]
    body[body.index("* SCHEDULE")] = "* SCHEDULE\n" + schedule()
    runs = body.index("* RUNS")
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BlockError(f"cannot read the netlist {netlist}: {error}") from error
    units = mirror_units(text)
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STANDARD_CELLS
    if not cells.exists():
        raise BlockError(f"standard cells not found at {cells}")
    includes = [f".include {header}", f".include {netlist}", f".include {cells}"]

    if not re.search(r"(?im)^\.subckt\s+level_up_bare\s", text):
        raise BlockError(f"the netlist {netlist} has no level_up_bare, which drives the DEM move")
    return "\n".join([body[0], *includes, *body[1:runs],
                      control(temperatures, units, pin_temperatures), *body[runs + 1:]]) + "\n"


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
    vbe_pins: float
    ladder: dict = field(default_factory=dict)     # code -> (current, [segment drops 0..5])
    pins: float = None
    pairs: list = None                             # each mirror pair's current with pair 0 on the 1I node
    moved: list = None                             # the same with pair 1 there, before the move
    move_ptat: list = None                         # Iptat copy's mean change in each cycle after the move, relative
    move_be: list = None                           # the same of the Ibe copy


def move_changes(found, index):
    """Each copy's mean change over each cycle after the move, relative to its settled value at the first read."""
    settled = {"move_ptat": found[f"i_ptat_{index}_{STATES[0]}"], "move_be": -found[f"i_be_{index}_{STATES[0]}"]}
    return [[found[f"{name}{cycle}_{index}"] / (settled[name] * CYCLE) - 1 for cycle in range(MOVE_CYCLES)]
            for name in ("move_ptat", "move_be")]


def parse(log, temperatures, pin_temperatures=()):
    found = spice.values(log)
    held = []
    for index, temp in enumerate(temperatures):
        entries = []
        for state in STATES:
            key = f"{index}_{state}"
            try:
                entry = Held(temp, int(state[0]), int(state[1]), *(found[f"{name}_{key}"] for name in
                             ("i_ptat", "i_be", "v_input", "dvbe", "vbe3", "r2_top", "vbe_pins")))
                for code in ("32", "31"):
                    entry.ladder[code] = (found[f"i_ladder_{code}_{index}"],
                                          [found[f"segment{segment}_{code}_{index}"] for segment in range(SEGMENTS)])
                if temp in pin_temperatures and state[0] == "0":
                    entry.pins = found[f"pins_{key}"]
                entry.pairs = [found[f"pair{pair}_{index}"] for pair in range(PAIRS)]
                entry.moved = [found[f"moved{pair}_{index}"] for pair in range(PAIRS)]
            except KeyError as error:
                raise BlockError(f"the block runs printed no {error}") from error
            for name, value in [(name, getattr(entry, name)) for name in ("i_ptat", "i_be", "dvbe", "vbe3", "vbe_pins")] + \
                    [(f"pair {pair}", value) for pair, value in enumerate(entry.pairs)] + \
                    [(f"pair {pair} before the move", value) for pair, value in enumerate(entry.moved)]:
                if not math.isfinite(value) or value <= 0:
                    raise BlockError(f"{name} of state {state} at {temp} C is {value}")
            entries.append(entry)

        try:
            move_ptat, move_be = move_changes(found, index)
        except KeyError as error:
            raise BlockError(f"the block runs printed no {error}") from error
        # A cycle's charge that moves by a tenth means that the hold did not settle or a measure failed
        for name, values in (("Iptat", move_ptat), ("Ibe", move_be)):
            if not all(math.isfinite(value) and abs(value) < 0.1 for value in values):
                raise BlockError(f"the {name} copy's change after the DEM move at {temp} C is {values}")
        for entry in entries:
            entry.move_ptat, entry.move_be = move_ptat, move_be
        held += entries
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
