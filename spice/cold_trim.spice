.subckt cold_trim avdd dvdd vss en clk chop swap rst_int dem5 dem4 dem3 dem2 dem1 dem0
+ trim5 trim4 trim3 trim2 trim1 trim0 test_en vbe_sel bs dvbe_p dvbe_n

* CONTROL LINES TO AVDD
* Lines that hold still through a conversion (test, trim) or drive only small switch gates (dem) take the
* shifter without output inverters, which spares devices in every whole-circuit run.
XLEN dvdd avdd vss en en_h en_hb level_up
XLCLK dvdd avdd vss clk clk_h clk_hb level_up
XLCHOP dvdd avdd vss chop chop_h chop_hb level_up
XLSWAP dvdd avdd vss swap swap_h swap_hb level_up
XLRST dvdd avdd vss rst_int rst_h rst_hb level_up
XLTEST dvdd avdd vss test_en test_h test_hb level_up_bare
XLVBE dvdd avdd vss vbe_sel vbe_h vbe_hb level_up_bare
XLT0 dvdd avdd vss trim0 trim_h0 trim_hb0 level_up_bare
XLT1 dvdd avdd vss trim1 trim_h1 trim_hb1 level_up_bare
XLT2 dvdd avdd vss trim2 trim_h2 trim_hb2 level_up_bare
XLT3 dvdd avdd vss trim3 trim_h3 trim_hb3 level_up_bare
XLT4 dvdd avdd vss trim4 trim_h4 trim_hb4 level_up_bare
XLT5 dvdd avdd vss trim5 trim_h5 trim_hb5 level_up_bare
XLD0 dvdd avdd vss dem0 dem_h0 dem_hb0 level_up_bare
XLD1 dvdd avdd vss dem1 dem_h1 dem_hb1 level_up_bare
XLD2 dvdd avdd vss dem2 dem_h2 dem_hb2 level_up_bare
XLD3 dvdd avdd vss dem3 dem_h3 dem_hb3 level_up_bare
XLD4 dvdd avdd vss dem4 dem_h4 dem_hb4 level_up_bare
XLD5 dvdd avdd vss dem5 dem_h5 dem_hb5 level_up_bare

* PTAT CORE AND START-UP
XCORE avdd vss en_h en_hb chop_h chop_hb swap_h swap_hb dem_h0 dem_h1 dem_h2 dem_h3 dem_h4 dem_h5
+ dem_hb0 dem_hb1 dem_hb2 dem_hb3 dem_hb4 dem_hb5 pg pg da db ptat_core
XSTART avdd vss en_h en_hb pg startup

* VBE CONVERTER AND TRIM
XVBE avdd vss en_h en_hb pg vg vg ladtop nb vbe vbe_conv
XTRIM avdd vss ladtop trim_h0 trim_h1 trim_h2 trim_h3 trim_h4 trim_h5
+ trim_hb0 trim_hb1 trim_hb2 trim_hb3 trim_hb4 trim_hb5 trim_ladder

* MODULATOR
XVCM avdd vss en_h en_hb pg vcm dump vcm_ref
XSTEER avdd vss pg nb q qb sum dump steering
XINT avdd vss en_h en_hb pg rst_h rst_hb vcm sum out out integrator
* The comparator wakes with the integrator's release, not with en. Clocked during the wake with both inputs
* still rising from zero, it took decisions microseconds long, in the middle of a clock phase.
XCMP avdd vss rst_hb rst_h clk_h clk_hb vcm out q qb comparator
XDOWN dvdd vss qb bs level_down

* TEST PINS
* vbe_gnd is the line drawn from Q3's own emitters, which meets vss only there, so the macro's ground
* current stays out of the VBE read.
XMUX avdd vss test_h test_hb vbe_h vbe_hb da db vbe vss dvbe_p dvbe_n test_mux

* ESTIMATED WIRE LOADS
XWPG pg vss cparasitic c=100f       ; reaches every block
XWNB nb vss cparasitic c=40f
XWSUM sum vss cparasitic c=30f
XWOUT out vss cparasitic c=40f
XWVCM vcm vss cparasitic c=60f
XWDUMP dump vss cparasitic c=30f
XWQ q vss cparasitic c=20f
XWQB qb vss cparasitic c=20f
XWDA da vss cparasitic c=60f        ; runs to the test pins
XWDB db vss cparasitic c=60f
XWVBE vbe vss cparasitic c=60f
XWCLK clk_h vss cparasitic c=30f
XWCHOP chop_h vss cparasitic c=30f
XWCHOPB chop_hb vss cparasitic c=30f
XWSWAP swap_h vss cparasitic c=30f
XWSWAPB swap_hb vss cparasitic c=30f
XWDEM0 dem_h0 vss cparasitic c=30f
XWDEM1 dem_h1 vss cparasitic c=30f
XWDEM2 dem_h2 vss cparasitic c=30f
XWDEM3 dem_h3 vss cparasitic c=30f
XWDEM4 dem_h4 vss cparasitic c=30f
XWDEM5 dem_h5 vss cparasitic c=30f
XWDEMB0 dem_hb0 vss cparasitic c=30f
XWDEMB1 dem_hb1 vss cparasitic c=30f
XWDEMB2 dem_hb2 vss cparasitic c=30f
XWDEMB3 dem_hb3 vss cparasitic c=30f
XWDEMB4 dem_hb4 vss cparasitic c=30f
XWDEMB5 dem_hb5 vss cparasitic c=30f
XWEN en_h vss cparasitic c=60f
XWENB en_hb vss cparasitic c=60f
.ends cold_trim
