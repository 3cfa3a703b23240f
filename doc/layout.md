# Layout of the PTAT core

The core (ptat_core with chop_amp inside it) is drawn by `layout/ptat_core.py` from the kit's PCells (library
SG13_dev) and the kit's fixed npn13G2 cell. `make layout` writes build/ptat_core.gds, which is not committed.
Every device is placed by the script, and the wiring is written out for this cell.

![ptat_core layout](ptat_core_layout.png)

From left to right: the diode array, the R1 strips, the current and sense swap switches, the 1:5 mirror, the
amplifier's Iptat copies, the input chopper, the input pair, the mirror load, the load chopper, the second
stage, the power-down switches and the two Miller capacitors. The image is drawn from the GDS by
`$PYTHON_EXE layout/plot.py build/ptat_core.gds doc/ptat_core_layout.png`.

## Matching

| Devices | Arrangement |
|---|---|
| QA, QB | eight unit npn13G2, a cross-quad of pairs (A1 A2 B1 B2 over B3 B4 A3 A4) in a ring of 16 dummy emitters |
| 1:5 mirror | one row D A A A A A B B A A A A A D, so both branches share one centroid |
| tail and second-stage Iptat copies | a row of their own, D L L L L T T L L L L D |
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
| pg, pgo | mirror gate and amplifier output |
| da, db | diode sense tracks |

## Sign-off

`signoff/ptat_core.toml` judges the drawn core alone: zero DRC errors in the kit's deck, an LVS match with
spice/ptat_core.spice and spice/chop_amp.spice, and the chop_offset row on the extracted core with startup,
vbe_conv, trim_ladder, test_mux and steering as its schematic load (benches/chop_offset_core.sp). The
simulated netlist is Magic's extraction with selft=0 put back on every npn13G2, as in the schematic, because
Magic's netlist drops it and the diodes' thermal nodes then stall the start-up (doc/failures/extracted-selft.md).
`make layout` writes both build/ptat_core.gds and that netlist, build/ptat_core.spice.

The figures below come from `signoff run signoff/ptat_core.toml -j 2`, started 2026-12-20 04:06 UTC on the
amplifier of commit fe7238e, which ended SIGNOFF PASS. The image above is drawn from the same GDS.

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | no violation (antenna and density rules not run) |
| LVS, Magic and netgen | 71 devices and 12 ports match |
| Area | 73,131 um² (443 by 165 um) |
| Wiring capacitance | 2,067 fF |
| chop_offset, 3 sigma of 30 samples (limit ±100 uV) | -14.0 to +7.1 uV (tt), -14.4 to +7.5 uV (slow), -8.7 to +12.0 uV (fast) |

The planted fault tests/faults/mirror_drain_swapped.patch takes one 5I mirror unit onto the 1I drain rail.
LVS finds it (XMA1 W=54 against 60, XMB1 W=18 against 12).
