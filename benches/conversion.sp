conversion: wake and one 256-cycle conversion of the whole macro
.include benches/macro_rig.inc
Vstart start 0 pwl(0 0 8u 0 8.002u {vdd_lo})

.control
* XSPICE bridges drop trtol to 1 unless xtrtol restores it
option xtrtol=7
save v(clk) v(bs) v(rst_int) v(xdut.out) v(xdut.vcm) v(xdut.sum)
+ v(c12) v(c11) v(c10) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(done)
tran 50n 2620u 0 1u uic
wrdata conversion.dat v(clk) v(bs) v(rst_int) v(xdut.out) v(xdut.vcm) v(xdut.sum)
let count = v(c0) + 2*v(c1) + 4*v(c2) + 8*v(c3) + 16*v(c4) + 32*v(c5) + 64*v(c6) + 128*v(c7)
+ + 256*v(c8) + 512*v(c9) + 1024*v(c10) + 2048*v(c11) + 4096*v(c12)
let last = length(count) - 1
let rtl_count = floor(count[last]/1.2 + 0.5)
let rtl_done = floor(v(done)[last]/1.2 + 0.5)
echo "rtl_count = $&rtl_count"
echo "rtl_done = $&rtl_done"
.endc
.end
