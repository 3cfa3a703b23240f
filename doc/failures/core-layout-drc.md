# First drawn core failed the kit's DRC deck

The first GDS from layout/ptat_core.py matched its schematic but broke four rules of the kit's KLayout deck
(`signoff run signoff/ptat_core.toml --only drc`):

- cont_drw_Offgrid, via1_drw_Offgrid and CntB.a1 (2,900 markers). Column origins and the spread of a long
  gate's contact row were computed in floating point, so shapes fell off the 5 nm grid, and a gate contact
  that rounded to 0.16 by 0.165 um counted as a contact bar.
- pSD.b (20 markers). The npn13G2 units stood at a 7.0 um pitch, which leaves 0.30 um between the pSD of
  neighbouring cells against 0.31.
- M2.d (10 markers). The Metal2 pad between Via1 and Via2 on each diode's collector, and the Via1 landing of
  the upper substrate tie above the end of the vss rail, were under 0.144 um².

## Fix

Every box, cut and column origin is snapped to the 5 nm grid, the diode pitch is 7.4 um, the stacked-via
pad on Metal2 is widened to 0.52 by 0.29 um, and the vss rail runs up to the upper tie. The deck then reported
no violation.
