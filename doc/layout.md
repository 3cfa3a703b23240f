# Layout of the PTAT core

The core (ptat_core with chop_amp inside it) is drawn by `layout/ptat_core.py` from the kit's PCells (library
SG13_dev) and the kit's fixed npn13G2 cell. `make layout` writes build/ptat_core.gds, which is not committed.
Every device is placed by the script, and the wiring is written out for this cell.

![ptat_core layout](ptat_core_layout.png)

From left to right: the diode array, the R1 strips, the current and sense swap switches with the diode
clamps XDA and XDB, the DEM switches, the 1:5 mirror, the amplifier's tail units, the input chopper, the input
pair, the mirror load, the load chopper, the second stage's NMOS units and its PMOS load, the power-down
switches and the two Miller capacitors. The image is drawn from the GDS by
`$PYTHON_EXE layout/plot.py build/ptat_core.gds doc/ptat_core_layout.png`.

## Matching

| Devices | Arrangement |
|---|---|
| QA, QB | eight unit npn13G2, a cross-quad of pairs (A1 A2 B1 B2 over B3 B4 A3 A4) in a ring of 16 dummy emitters |
| 1:5 mirror | one row D 0 1 2 3 4 5 5 4 3 2 1 0 D, pair K on its own drain net pK, so every pair shares the row's centre |
| DEM switches | a column of their own beside the swap switches, XE0I XE0F to XE5I XE5F in pair order (no matching needed) |
| diode clamps XDA, XDB | side by side above the swap switches in their column, on short da and db tracks (off in operation, no matching needed) |
| tail Iptat units | a row of their own, D T T D |
| second stage | sixteen 5/16 NMOS units in two columns of eight, and the one 12/8.25 PMOS load (XL) in a column of its own |
| R1a, R1b | strips D A1 B1 B2 A2 D, the series nodes joined at the top ends |
| input pair | 20 um units in the order A B B A |
| mirror load | units in the order A B B A (A B B A A B B A once a side has four) |
| choppers | beside the pair and the load they switch, each column in mirror order about its centre |

The MOS devices are stacked in columns with the channel along x. A tap strip lies between every two devices,
so no diffusion is more than about 11 um from its well or substrate tie. Sources and gates leave to the left
and drains to the right, on Metal1, to one vertical Metal2 rail per net beside the column. Below the blocks
a channel holds one horizontal Metal3 track for each net, and each rail meets its own track only.

Dummies have every terminal on one supply (those of the PMOS rows on avdd, the diodes' and resistors' on vss). LVS
drops such shorted devices, so the schematic needs no entries for them, and XMD1 and XMD2 may stay.

## Mirror row and DEM switches

The twelve mirror units are six pairs, and the two units of pair K sit at the same distance from the centre of
the row. Whichever pair feeds the 1I node, it and the five pairs on the 5I node share one centroid, so a linear
gradient along the row adds no ratio error in any DEM position. Each pair's drain rail runs beside the mirror
column to its own channel track (p0 to p5), and from there to the switch column, where XEKI joins pK to i1
(gate demK) and XEKF joins it to i5 (gate dembK). The switches are in series with the mirror's current
sources, like the swap switches, so their on-resistance and mismatch do not matter.

The extracted netlist carries the schematic's net names, and the model's block runs find each pair's two units
as the sg13_hv_pmos devices with gate pg and drain pK (`coldtrim.blocks.mirror_units`).

## Sense lines

The amplifier must see the drop across R1 and the diodes without the drop along the wires that carry the
branch currents. Each sensed node therefore has two tracks of its own, which meet only at the device:

- ta and tb are sensed at the lower pads of R1A1 and R1B1, where the sense rail and the current rail leave
  the pad side by side.
- da and db are sensed at the far end of each diode array's collector bus, past the last diode, where no
  current flows. The current from R1A2 and R1B2 enters at the other end. The da and db ports (to the test mux)
  are these sense tracks.

## Ports

Every port is labelled on Metal3, at the left end of its channel track, in the top cell.

| Port | Track |
|---|---|
| avdd, vss | supplies |
| en, enb, chop, chopb, swap, swapb | control lines |
| dem0 to dem5, demb0 to demb5 | DEM position lines, demK high sends pair K to the 1I node |
| pg, pgo | mirror gate and amplifier output |
| da, db | diode sense tracks |

## Sign-off

`signoff/ptat_core.toml` judges the drawn core alone: zero DRC errors in the kit's deck, an LVS match with
spice/ptat_core.spice and spice/chop_amp.spice, and the chop_offset row on the extracted core with startup,
vbe_conv, trim_ladder, test_mux and steering as its schematic load (benches/chop_offset_core.sp). The
simulated netlist is Magic's extraction with selft=0 put back on every npn13G2, as in the schematic, because
Magic's netlist drops it and the diodes' thermal nodes then stall the start-up (doc/failures/extracted-selft.md).
`make layout` writes both build/ptat_core.gds and that netlist, build/ptat_core.spice.

The chop_offset bench holds mirror pair 0 on the 1I node (DEM position 0).

The figures below come from run Q, whose `signoff run signoff/ptat_core.toml` (`.ci/run` on a clean clone of
commit a6a2b03, 2026-12-22) ended SIGNOFF PASS. The image above is drawn from the GDS of that commit.

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | no violation (antenna and density rules not run) |
| LVS, Magic and netgen | 86 devices and 24 ports match |
| Area | 94,090 um² (514 by 183 um) |
| Wiring capacitance | 2,105 fF |
| chop_offset, 3 sigma of 30 samples (limit ±100 uV) | -22.7 to +12.0 uV (tt), -23.2 to +13.0 uV (slow), -16.6 to +14.7 uV (fast) |

The residual is negative in every die of 100 samples at slow (mean -4.8 uV, worst -28.3 uV), and the 3-sigma
figure of 30 samples moves with the draws: the two diode clamps reorder them, and the 30 samples before the
clamps read -12.1 to +5.3 uV at slow (doc/failures/startup-first-enable-after-power-up.md).

The planted fault tests/faults/mirror_drain_swapped.patch draws one of pair 3's units onto pair 2's drain
rail. LVS finds it (XM2A W=18 against 12, XM3A W=6 against 12).

The mirror's pair wiring adds about 100 fF to the drain nodes, which moved the start-up's hand-over at slow.
The lift capacitor XCD is therefore 10 by 5 um (0.075 pF), half its schematic size before DEM
(doc/failures/startup-drawn-dem-core.md).
