dvbe: dVBE at the test pins in both swap states, with the tester's meter and without
.param swapv=0 rmeter=1e9

* SUPPLY AND HELD CONTROL LINES
Vavdd avdd 0 {vdd}
* The held states are read at the end of a power-up transient, because the loop's zero-current
* operating point makes a plain .op unreliable.
Ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
Ren en_source en 1k
Venb enb_source 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
Renb enb_source enb 1k
Vswap swap_source 0 {swapv*vdd}
Rswap swap_source swap 1k
Vswapb swapb_source 0 {(1-swapv)*vdd}
Rswapb swapb_source swapb 1k
Vhigh high 0 {vdd}
Vlow low 0 0

* MIRROR PAIR 0 HELD ON THE 1I NODE
Vdemon dem_on 0 {vdd}
Vdemoff dem_off 0 0

* CORE AND TEST PINS
XCORE avdd 0 en enb low high swap swapb dem_on dem_off dem_off dem_off dem_off dem_off
+ dem_off dem_on dem_on dem_on dem_on dem_on
+ pg pg da db ptat_core
XSTART avdd 0 en enb pg startup
* Q3 is not in this deck. The mux's VBE input is grounded, so its off switch leaks from db about as it would
* to Q3's node.
XMUX avdd 0 high low low high da db 0 0 dvbe_p dvbe_n test_mux
* The meter reads across the pins, so it draws dVBE/1 GOhm
Rmeter dvbe_p dvbe_n {rmeter}

.control
save v(dvbe_p) v(dvbe_n)
alterparam rmeter=1e9
alterparam swapv=0
reset
tran 0.2u 150u 0 2u
let dvbe_meter_swap0 = v(dvbe_p)[length(time) - 1] - v(dvbe_n)[length(time) - 1]
print dvbe_meter_swap0
alterparam rmeter=1e9
alterparam swapv=1
reset
tran 0.2u 150u 0 2u
let dvbe_meter_swap1 = v(dvbe_p)[length(time) - 1] - v(dvbe_n)[length(time) - 1]
print dvbe_meter_swap1
alterparam rmeter=1e15
alterparam swapv=0
reset
tran 0.2u 150u 0 2u
let dvbe_open_swap0 = v(dvbe_p)[length(time) - 1] - v(dvbe_n)[length(time) - 1]
print dvbe_open_swap0
alterparam rmeter=1e15
alterparam swapv=1
reset
tran 0.2u 150u 0 2u
let dvbe_open_swap1 = v(dvbe_p)[length(time) - 1] - v(dvbe_n)[length(time) - 1]
print dvbe_open_swap1
.endc
.end
