blocks: PTAT core and VBE converter held in each chop and swap state, the model's block runs
.param chopv=0 swapv=0 testv=0

* SUPPLY AND HELD CONTROL LINES
* As in chop_offset: the supply ramps from zero and each transient runs with uic.
Vavdd avdd 0 pwl(0 0 1u {vdd})
Ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})
Ren en_source en 1k
Venb enb_source 0 pwl(0 0 1u {vdd} 2u {vdd} 2.002u 0)
Renb enb_source enb 1k
Vchop chop_source 0 {chopv*vdd}
Rchop chop_source chop 1k
Vchopb chopb_source 0 {(1-chopv)*vdd}
Rchopb chopb_source chopb 1k
Vswap swap_source 0 {swapv*vdd}
Rswap swap_source swap 1k
Vswapb swapb_source 0 {(1-swapv)*vdd}
Rswapb swapb_source swapb 1k
Vlow low 0 0

* TRIM CODE 32, THEN 31
* Codes 32 and 31 put each segment once in and once bypassed, so the ladder is known at every code.
Vcode31 code31 0 pwl(0 0 80u 0 80.01u {vdd})
Vcode32 code32 0 pwl(0 {vdd} 80u {vdd} 80.01u 0)

* TEST PINS
* The tester's mode holds chop at 0, so the pins are read only in those states.
Vtest test_source 0 pwl(0 0 90u 0 90.01u {testv*vdd})
Rtest test_source test 1k
Vtestb testb_source 0 pwl(0 {vdd} 90u {vdd} 90.01u {(1-testv)*vdd})
Rtestb testb_source testb 1k

* BLOCKS
XCORE avdd 0 en enb chop chopb swap swapb pg pg da db ptat_core
XSTART avdd 0 en enb pg startup
XVBE avdd 0 en enb pg vg vg ladtop nb vbe_conv
Vladder ladtop ladin 0
XTRIM avdd 0 ladin code31 code31 code31 code31 code31 code32 code32 code32 code32 code32 code32 code31 trim_ladder
XMUX avdd 0 test testb da db dvbe_p dvbe_n test_mux
Rmeter dvbe_p dvbe_n 1G

* MODULATOR CURRENTS INTO THE VIRTUAL GROUND
XSTEER avdd 0 pg nb low avdd sum dump steering
Vsum sum 0 1.4
Vdump dump 0 1.4

.control
save i(Vsum) i(Vdump) i(Vladder) v(xcore.sp) v(xcore.sn) v(da) v(db) v(dvbe_p) v(dvbe_n)
+ v(xvbe.vbe) v(xvbe.top) v(ladin) v(xtrim.n5) v(xtrim.n4) v(xtrim.n3) v(xtrim.n2) v(xtrim.n1)
* RUNS
.endc
.end
