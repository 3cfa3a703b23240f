supply: macro current waking, converting 16 cycles, then powered down with the clock running
.include benches/macro_rig.inc
Vstart start 0 pwl(0 0 8u 0 8.002u {vdd_lo} 217u {vdd_lo} 217.002u 0)

.control
* XSPICE bridges drop trtol to 1 unless xtrtol restores it
option xtrtol=7
save i(Vavdd) i(Vdvdd) v(en)
tran 50n 345u 0 1u uic
let macro = -i(Vavdd) - i(Vdvdd)
meas tran converting avg macro from=55u to=215u
meas tran powerdown avg macro from=305u to=345u
meas tran en_low when v(en)=0.6 fall=1
let converting_ua = converting*1e6
let powerdown_ua = powerdown*1e6
echo "converting_ua = $&converting_ua"
echo "powerdown_ua = $&powerdown_ua"
.endc
.end
