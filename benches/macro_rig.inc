* Whole macro with its conversion control. The including deck drives start.
.include spice/cold_trim.spice

* SUPPLIES
* The supplies ramp up from zero and the decks run with uic, so the run starts from the all-off state. The
* powered-down operating point of the whole macro is hard for ngspice to find, and at tt, -40 C a run that
* started from it stopped during the core's start-up.
Vavdd avdd_source 0 pwl(0 0 2u {vdd})
Ravdd avdd_source avdd 2
Vdvdd dvdd_source 0 pwl(0 0 2u {vdd_lo})
Rdvdd dvdd_source dvdd 2
Vcells cells 0 pwl(0 0 2u {vdd_lo})
Vvss vss 0 0

* SOLVER
* KLU factors the whole-circuit matrix in about half the time of the default solver.
.options klu

* CLOCK
Vclk clk_source 0 pulse(0 {vdd_lo} 5u 2n 2n 4.998u 10u)
Rclk clk_source clk_ref 200
Vrstn rstn 0 pwl(0 0 3u 0 3.002u {vdd_lo})
Vlow low 0 0
XBCLK clk clk_ref cells vss sg13g2_buf_2

* STEP CONTROL
* Two sources put a breakpoint every 0.8 ns for 6.4 ns after each clock edge, so the time step stays short
* while the shifters, the comparator and its latch switch. A Newton failure there cannot be recovered in
* ngspice 45, because the retry starts from the diverged iterate and the OSDI models read it as is. Inside
* the window the truncation error holds the step near 20 ps anyway, so denser breakpoints only add points.
Vstep0 step0 0 pulse(0 1 5.0000u 0.8n 0.8n 0.8n 5u)
Vstep1 step1 0 pulse(0 1 5.0032u 0.8n 0.8n 0.8n 5u)

* CONVERSION CONTROL, RTL IN ICARUS
* A single threshold: an unknown level between two thresholds reaches Verilog as x and counts as an extra edge.
Atologic [low low low low low bs low low low start rstn clk_ref]
+ [dvbe_test dchop_test dtd2 dtd1 dtd0 dbs dswap_test dtest_mode dlong dstart drstn dclk] tologic
.model tologic adc_bridge(in_low=0.6 in_high=0.6)
Acontrol [dvbe_test dchop_test dtd2 dtd1 dtd0 dbs dswap_test dtest_mode dlong dstart drstn dclk]
+ [dvbe ddem5 ddem4 ddem3 ddem2 ddem1 ddem0 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ddone dtest dswap dchop drst den]
+ control
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/ct_cosim.vvp"]
Atoline [den drst dchop dswap dtest dvbe ddem0 ddem1 ddem2 ddem3 ddem4 ddem5]
+ [en_logic rst_logic chop_logic swap_logic test_logic vbe_logic dem_logic0 dem_logic1 dem_logic2 dem_logic3
+ dem_logic4 dem_logic5] toline
.model toline dac_bridge(out_low=0 out_high=1 t_rise=0.12n t_fall=0.12n)
Acount [d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 ddone]
+ [c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 done] tocell
.model tocell dac_bridge(out_low=0 out_high=1.2 t_rise=0.3n t_fall=0.3n)

* OUTPUT CELLS OF THE LOGIC
* ct_control's control outputs leave through inverting cells (sg13g2_inv_1) on their own 1.2 V supply. Each is
* modelled by its logic function on that supply, so a line follows the supply while it ramps, with the 0.12 ns
* edge of the cell driving the macro's shifter. The cosimulation hands those lines over inverted.
BIEN en vss v = v(cells) * (1 - v(en_logic))
BIRST rst_int vss v = v(cells) * (1 - v(rst_logic))
BICHOP chop vss v = v(cells) * (1 - v(chop_logic))
BISWAP swap vss v = v(cells) * (1 - v(swap_logic))
BITEST test_en vss v = v(cells) * (1 - v(test_logic))
BIVBE vbe_sel vss v = v(cells) * (1 - v(vbe_logic))
BIDEM0 dem0 vss v = v(cells) * (1 - v(dem_logic0))
BIDEM1 dem1 vss v = v(cells) * (1 - v(dem_logic1))
BIDEM2 dem2 vss v = v(cells) * (1 - v(dem_logic2))
BIDEM3 dem3 vss v = v(cells) * (1 - v(dem_logic3))
BIDEM4 dem4 vss v = v(cells) * (1 - v(dem_logic4))
BIDEM5 dem5 vss v = v(cells) * (1 - v(dem_logic5))

* TIE CELLS AND THE LOAD ON BS
Vtiehi trim_high cells 0
Vtielo trim_low vss 0
XWBS bs vss cparasitic c=20f                       ; route from the macro to the logic
CLBS bs vss 2.3f                                   ; input of the logic's sg13g2_buf_1, from its Liberty

* MACRO, TRIM CODE 32, METER ON THE TEST PINS
XDUT avdd dvdd vss en clk chop swap rst_int dem5 dem4 dem3 dem2 dem1 dem0
+ trim_high trim_low trim_low trim_low trim_low trim_low
+ test_en vbe_sel bs dvbe_p dvbe_n cold_trim
Rmeter dvbe_p dvbe_n 1G
