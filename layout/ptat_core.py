import os
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
sys.path += [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/ptat_core.gds")

# AMPLIFIER SIZES FROM spice/chop_amp.spice
LOAD_W, LOAD_L = 10, 32  # XM3, XM4
SECOND_W, SECOND_L, SECOND_COUNT = 5, 16, 16  # XM6A..
SECOND_LOAD = (12, 8.25)  # XL
MILLER = {"yc": (43, 43), "y": (10, 5)}  # XCC, XCD width and length by top plate
UNIT_MAX_W = 20  # wider devices are drawn as parallel units, a tap strip on each side

RAIL_PITCH = 1.0
WIRE = 0.3

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("ptat_core")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
          "Via2": (29, 0), "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "NWell": (31, 0),
          "ThickGateOx": (44, 0), "Metal5": (67, 0), "TopMetal1": (126, 0)}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}
rails = []  # (net, x, y top), each a vertical Metal2 wire down to the net's track


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = map(snap, (x0, y0, x1, y1))
    top.shapes(LAYER[layer]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(cut, x, y):
    lower, upper = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3")}[cut]
    x, y = snap(x), snap(y)
    box(cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (lower, upper):
        box(metal, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


cells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in cells:
        cell = layout.create_cell(name, "SG13_dev", params)
        # A PCell that raises leaves an empty cell and KLayout carries on.
        if cell is None or cell.bbox().empty():
            sys.exit(f"ptat_core: the kit's {name} PCell drew nothing for {params}")
        cells[key] = cell
    return cells[key]


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def unique(names):
    return list(dict.fromkeys(names))


# MOS COLUMN
# Devices lie with their channel along x and are stacked in y, each with a tap strip above and below. Every
# source or drain leaves by Metal1 to a Metal2 rail of its net beside the column: sources and gates on the
# left, drains on the right.
def column(edge, kind, units, bulk):
    left = unique([bulk] + [unit[2] for unit in units] + [unit[3] for unit in units])
    right = unique([unit[4] for unit in units])
    x = snap(edge + 1.7 + RAIL_PITCH * (len(left) - 1))
    width = max(unit[1] for unit in units) + 0.68
    left_x = {net: x - 1.2 - RAIL_PITCH * at for at, net in enumerate(left)}
    right_x = {net: x + width + 1.2 + RAIL_PITCH * at for at, net in enumerate(right)}
    tops = {}
    tap = pcell("ntap1" if kind == "pmosHV" else "ptap1", w=f"{width:.2f}u", l="1u")

    def stub(net, xs, y, side):
        rail = (left_x if side == "left" else right_x)[net]
        box("Metal1", min(rail - 0.145, xs), y - WIRE / 2, max(rail + 0.145, xs), y + WIRE / 2)
        via("Via1", rail, y)
        tops[(side, net)] = max(tops.get((side, net), y), y)

    def tap_strip(y):
        place(tap, x, y)
        stub(bulk, x + 0.5, y + 0.5, "left")

    y = 2.0
    tap_strip(y)
    for w, l, source, gate, drain in units:
        y += 2.0
        place(pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng="1"), x, y)

        # gate contact row on a poly extension above the channel
        box("GatPoly", x + 0.34, y + w, x + 0.34 + l, y + w + 0.84)
        count = max(1, int((l - 0.3) / 2.0) + 1)
        for at in range(count):
            cx = snap(x + 0.34 + l / 2 if count == 1 else x + 0.49 + 0.08 + at * (l - 0.46) / (count - 1))
            box("Cont", cx - 0.08, y + w + 0.54, cx + 0.08, y + w + 0.70)
        box("Metal1", x + 0.34, y + w + 0.47, x + 0.34 + l, y + w + 0.77)
        stub(gate, x + 0.34 + l, y + w + 0.62, "left")

        stub(source, x + 0.2, y + w / 2, "left")
        stub(drain, x + width - 0.2, y + w / 2, "right")
        y += w + 1.3
        tap_strip(y)

    if kind == "pmosHV":
        box("NWell", x - 0.62, 2.0 - 0.62, x + width + 0.62, y + 1.62)
    box("ThickGateOx", x - 0.62, 2.0 - 0.62, x + width + 0.62, y + 1.62)
    for (side, net), y_top in tops.items():
        rails.append((net, (left_x if side == "left" else right_x)[net], y_top))
    return max(right_x.values()) + 0.5


def split(w, l, source, gate, drain, even=False):
    count = -(-w // UNIT_MAX_W)
    count += count % 2 if even else 0
    return [(w / count, l, source, gate, drain)] * count


# DIODE ARRAY
# Cross-quad of unit pairs, A1 A2 B1 B2 over B3 B4 A3 A4, in a ring of dummies whose terminals all go to vss.
# Collector and base meet on Metal1 beside the emitter and rise to a Metal3 line of the unit's net.
def diodes(x):
    npn = layout.create_cell("npn13G2")
    kit = db.Layout()
    kit.read(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
    npn.copy_tree(kit.cell("npn13G2"))
    pitch_x, pitch_y, bottom = 7.4, 7.8, 12.0
    rows = ["DDDDDD", "DBBAAD", "DAABBD", "DDDDDD"]
    left, right = x + 8.5, x + 8.5 + 5 * pitch_x
    lines = {}
    for row, pattern in enumerate(rows):
        cy = bottom + row * pitch_y
        box("Metal2", x, cy - 0.3, right + 0.9, cy + 0.3)  # emitters to vss
        for col, unit in enumerate(pattern):
            cx = left + col * pitch_x
            place(npn, cx, cy)
            box("Metal1", cx + 0.6, cy - 1.26, cx + 0.925, cy + 1.25)
            if unit == "D":
                via("Via1", cx + 0.7625, cy)
                continue
            net = "da" if unit == "A" else "db"
            line = cx - 2.0 if net == "da" else cx + 2.0
            via("Via1", cx, cy + 1.13)
            via("Via2", cx, cy + 1.13)
            box("Metal2", cx - 0.26, cy + 0.985, cx + 0.26, cy + 1.275)  # minimum area between the cuts
            box("Metal3", cx, cy + 1.13 - WIRE / 2, line, cy + 1.13 + WIRE / 2)
            lines.setdefault((net, line), []).append(cy + 1.13)

    # collector buses under the array, on Metal2 so the Metal3 lines can cross
    bus_y = {"da": bottom - 5.0, "db": bottom - 6.5}
    for (net, line), ys in lines.items():
        box("Metal3", line - WIRE / 2, bus_y[net] - 0.15, line + WIRE / 2, max(ys) + 0.15)
        via("Via2", line, bus_y[net])
    da_end = max(line for net, line in lines if net == "da") + 1.4
    db_end = min(line for net, line in lines if net == "db") - 1.4
    box("Metal2", x + 2.0, bus_y["da"] - 0.15, da_end + 0.15, bus_y["da"] + 0.15)
    box("Metal2", db_end - 0.15, bus_y["db"] - 0.15, right + 5.15, bus_y["db"] + 0.15)

    # Kelvin taps
    # The current from R1 enters each bus at one end and the sense rail leaves the far end, past the last
    # diode, where no current flows. The da sense crosses the db bus on Metal3.
    via("Via2", da_end, bus_y["da"])
    box("Metal3", da_end - WIRE / 2, bus_y["db"] - 1.15, da_end + WIRE / 2, bus_y["da"] + 0.15)
    via("Via2", da_end, bus_y["db"] - 1.0)
    rails.extend([("vss", x + 0.15, bottom + 3 * pitch_y + 4.88), ("da", x + 2.15, bus_y["da"]),
                  ("da.k", da_end, bus_y["db"] - 1.0), ("db", right + 5.0, bus_y["db"]), ("db.k", db_end, bus_y["db"])])

    # substrate ties above and below
    tie = pcell("ptap1", w=f"{5 * pitch_x + 7:.1f}u", l="1u")
    for y in (bottom - 3.33 - 1.6, bottom + 3 * pitch_y + 3.78 + 0.6):
        place(tie, left - 3.5, y)
        box("Metal1", x, y + 0.35, left - 3.0, y + 0.65)
        via("Via1", x + 0.15, y + 0.5)
    return right + 7.0


# R1A AND R1B
# Interleaved strips D A1 B1 B2 A2 D. The top ends carry the series nodes ra and rb. At the bottom end of A1 and
# B1 the sense rail leaves the pad on its own beside the current rail.
def resistors(x):
    x = snap(x)
    strip = pcell("rppd", w="1u", l="80u", b="0")
    pitch, bottom = 3.0, 4.0
    ends = [("vss", "vss"), ("ta", "ra"), ("tb", "rb"), ("db", "rb"), ("da", "ra"), ("vss", "vss")]
    for at, (low, high) in enumerate(ends):
        sx = x + at * pitch
        place(strip, sx, bottom)
        edge = -0.9 if low == "vss" else -0.5
        box("Metal1", sx + edge, bottom - 1.4, sx + 1.5, bottom - 0.13)
        if low == "vss":
            box("Metal1", sx - 0.9, bottom - 1.4, sx - 0.6, bottom + 80.43)
            box("Metal1", sx - 0.9, bottom + 80.13, sx + 0.98, bottom + 80.43)
        taps = [(low, 1.3), (low + ".k", -0.3)] if low in ("ta", "tb") else [(low, 0.5)]
        for net, offset in taps:
            via("Via1", sx + offset, bottom - 0.8)
            rails.append((net, sx + offset, bottom - 0.8))
    box("Metal1", x + 2 * pitch + 0.02, bottom + 80.13, x + 3 * pitch + 0.98, bottom + 80.43)  # rb
    for at in (1, 4):
        via("Via1", x + at * pitch + 0.5, bottom + 80.28)
    box("Metal2", x + pitch + 0.355, bottom + 80.135, x + 4 * pitch + 0.645, bottom + 80.425)  # ra
    return x + 5 * pitch + 2.0


# MILLER CAPACITORS
# Each plate reaches Metal2 through a tab and a kit via stack below the capacitor.
def capacitors(x):
    x = snap(x)
    bottom = 12.0
    for plus, (size, length) in MILLER.items():
        place(pcell("cmim", w=f"{size}u", l=f"{length}u"), x, bottom)
        box("Metal5", x + 2.0, bottom - 6.0, x + 5.0, bottom)
        place(pcell("via_stack", b_layer="Metal2", t_layer="Metal5", vn_columns=2, vn_rows=2), x + 3.5, bottom - 5.0)
        rails.append(("pgo", x + 3.5, bottom - 5.0))
        box("TopMetal1", x + size - 5.5, bottom - 8.5, x + size - 1.5, bottom + 1.0)
        place(pcell("via_stack", b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2, vt1_columns=1, vt1_rows=1),
              x + size - 3.5, bottom - 7.0)
        rails.append((plus, x + size - 3.5, bottom - 7.0))
        x += size + 8.0
    return x


# FLOOR PLAN
PMOS, NMOS = "pmosHV", "nmosHV"
IPTAT = (6, 66)
MIRROR_ROW = "D012345543210D"  # pair K on net pK, dummies at the ends
mirror = [(*IPTAT, "avdd", "avdd", "avdd") if unit == "D" else (*IPTAT, "avdd", "pg", f"p{unit}") for unit in MIRROR_ROW]
dem = [(1, 0.45, node, f"{gate}{pair}", f"p{pair}") for pair in range(6) for node, gate in (("i1", "dem"), ("i5", "demb"))]
copies = [(*IPTAT, "avdd", "avdd", "avdd")] + [(*IPTAT, "avdd", "pg", "tail")] * 2 + [(*IPTAT, "avdd", "avdd", "avdd")]
swaps = [(1, 0.45, "i1", "swapb", "ta"), (1, 0.45, "i1", "swap", "tb"), (1, 0.45, "i5", "swap", "ta"),
         (1, 0.45, "i5", "swapb", "tb"), (1, 0.45, "sp", "swapb", "ta.k"), (1, 0.45, "sp", "swap", "tb.k"),
         (1, 0.45, "sn", "swap", "da.k"), (1, 0.45, "sn", "swapb", "db.k")]
input_chopper = [(1, 0.45, "sp", "chopb", "g2"), (1, 0.45, "sp", "chop", "g1"),
                 (1, 0.45, "sn", "chop", "g2"), (1, 0.45, "sn", "chopb", "g1")]
pair_a, pair_b = split(40, 4, "tail", "g1", "n1", True), split(40, 4, "tail", "g2", "n2", True)
load_a, load_b = split(LOAD_W, LOAD_L, "vss", "gn", "n1", True), split(LOAD_W, LOAD_L, "vss", "gn", "n2", True)


def common_centroid(a, b):
    order = []
    for at in range(0, len(a), 2):
        order += [a[at], *b[at:at + 2], *a[at + 1:at + 2]]
    return order


load_chopper = [(1, 0.45, "n1", "chopb", "gn"), (1, 0.45, "n1", "chop", "y"),
                (1, 0.45, "n2", "chop", "gn"), (1, 0.45, "n2", "chopb", "y")]
second = [unit for _ in range(SECOND_COUNT) for unit in split(SECOND_W, SECOND_L, "vss", "y", "pgo")]
second_load = [(*SECOND_LOAD, "avdd", "pg", "pgo")]
clamps_p = [(1, 0.45, "avdd", "en", "pg"), (1, 0.45, "avdd", "en", "yc")]
clamps_n = [(2, 0.45, "y", "en", "yc"), (1, 0.45, "vss", "enb", "gn"), (1, 0.45, "vss", "enb", "y")]
diode_clamps = [(1, 0.45, "vss", "enb", "da"), (1, 0.45, "vss", "enb", "db")]  # beside the resistors, on short tracks

columns = [(NMOS, swaps + diode_clamps, "vss"), (NMOS, dem, "vss"), (PMOS, mirror, "avdd"), (PMOS, copies, "avdd"),
           (NMOS, input_chopper, "vss"), (PMOS, common_centroid(pair_a, pair_b), "tail"),
           (NMOS, common_centroid(load_a, load_b), "vss"), (NMOS, load_chopper, "vss")]
columns += [(NMOS, second[at:at + 8], "vss") for at in range(0, len(second), 8)]
columns += [(PMOS, second_load, "avdd")]
columns += [(PMOS, clamps_p, "avdd"), (NMOS, clamps_n, "vss")]

x = 0.0
x = diodes(x) + 3.0
x = resistors(x + 1.0) + 3.0
for kind, units, bulk in columns:
    x = column(x, kind, units, bulk) + 3.0
x = capacitors(x + 2.0)

# CHANNEL
# One Metal3 track for each net below the blocks. The sense tracks (NAME.k) meet their current tracks only at
# the resistor pads and the diode buses.
CONTROLS = "en enb chop chopb swap swapb".split() + [f"{line}{pair}" for line in ("dem", "demb") for pair in range(6)]
PORTS = {net: net for net in ["avdd", "vss", *CONTROLS, "pg", "pgo"]} | {"da.k": "da", "db.k": "db"}
nets = unique(net for net, _, _ in rails)
for at, net in enumerate(nets):
    y = -2.0 - RAIL_PITCH * at
    xs = [rail_x for name, rail_x, _ in rails if name == net]
    start = -4.0 if net in PORTS else min(xs)
    box("Metal3", start - 0.15, y - WIRE / 2, max(xs) + 0.15, y + WIRE / 2)
    for rail_x in xs:
        via("Via2", rail_x, y)
    for name, rail_x, y_top in rails:
        if name == net:
            box("Metal2", rail_x - WIRE / 2, y - 0.15, rail_x + WIRE / 2, y_top + 0.15)
    if net in PORTS:
        box("Metal3.pin", start - 0.15, y - WIRE / 2, start + 1.0, y + WIRE / 2)
        top.shapes(LAYER["Metal3.text"]).insert(db.DText(PORTS[net], db.DTrans(start + 0.4, y)))

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"{OUTPUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
