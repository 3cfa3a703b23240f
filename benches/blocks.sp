blocks: PTAT core and VBE converter held in each chop and swap state in turn, the model's block runs

* SUPPLY AND ENABLE
* As in chop_offset: the supply ramps from zero and each transient runs with uic.
.param ramp=1u
Vavdd avdd 0 pwl(0 0 {ramp} {vdd})
Vdvdd dvdd 0 pwl(0 0 {ramp} {vdd_lo})
Ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})
Ren en_source en 1k
Venb enb_source 0 pwl(0 0 1u {vdd} 2u {vdd} 2.002u 0)
Renb enb_source enb 1k
Vlow low 0 0

* SCHEDULE

* BLOCKS
* Mirror pair 1 holds the 1I node until the DEM move and pair 0 after it. The model takes the other positions
* from each pair's current.
Vdemon dem_on 0 {vdd}
Vdemoff dem_off 0 0
XCORE avdd 0 en enb chop chopb swap swapb dem_h0 dem_h1 dem_off dem_off dem_off dem_off
+ dem_hb0 dem_hb1 dem_on dem_on dem_on dem_on
+ pg pg da db ptat_core
XSTART avdd 0 en enb pg startup
XVBE avdd 0 en enb pg vg vg ladtop nb vbe vbe_conv
Vladder ladtop ladin 0
XTRIM avdd 0 ladin code31 code31 code31 code31 code31 code32 code32 code32 code32 code32 code32 code31 trim_ladder
XMUX avdd 0 test testb sel selb da db vbe 0 dvbe_p dvbe_n test_mux
Rmeter dvbe_p dvbe_n 1G

* MODULATOR CURRENTS INTO THE VIRTUAL GROUND
XSTEER avdd 0 pg nb low avdd sum dump steering
Vsum sum 0 1.4
Vdump dump 0 1.4

* DEM MOVE
* Pairs 0 and 1 switch as in the macro, through the bench's 1.2 V output cells and the bare up-shifters with
* the top cell's wire loads, so the shifters' slow rise gives the real break-before-make. These instances come
* last to keep the mismatch draws of every block above.
XIDEM0 dem0 dem_logic0 dvdd 0 sg13g2_inv_1
XIDEM1 dem1 dem_logic1 dvdd 0 sg13g2_inv_1
XLD0 dvdd avdd 0 dem0 dem_h0 dem_hb0 level_up_bare
XLD1 dvdd avdd 0 dem1 dem_h1 dem_hb1 level_up_bare
XWDEM0 dem_h0 0 cparasitic c=30f
XWDEM1 dem_h1 0 cparasitic c=30f
XWDEMB0 dem_hb0 0 cparasitic c=30f
XWDEMB1 dem_hb1 0 cparasitic c=30f

.control
* RUNS
.endc
.end
