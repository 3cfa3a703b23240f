ptat core start-up after enable

* SUPPLY AND CONTROLS
* Two starts share the deck. With ramped=0 the supplies stand at {vdd} and the run starts from the operating
* point with en low. With ramped=1 every supply and high control line ramps from 0 V over tramp, so the run
* starts from the unpowered circuit, as a die does on its first enable after power-up. en rises at ten in both.
* The copies below have their own supply, so Vdd carries the core, amplifier and start-up alone.
.param ramped=0 tramp=5u ten=15u
Vdd avdd 0 pwl(0 {vdd*(1-ramped)} {tramp} {vdd})
Vddcopy avddcopy 0 pwl(0 {vdd*(1-ramped)} {tramp} {vdd})
Vhigh high 0 pwl(0 {vdd*(1-ramped)} {tramp} {vdd})
Ven enx 0 pwl(0 0 {ten} 0 {ten+2n} {vdd})
Venb enbx 0 pwl(0 {vdd*(1-ramped)} {tramp} {vdd} {ten} {vdd} {ten+2n} 0)
Ren enx en 1k
Renb enbx enb 1k
Vchop chop 0 0
Rchopb high chopb 1k
Vswap swap 0 0
Rswapb high swapb 1k

* MIRROR PAIR 0 HELD ON THE 1I NODE
Rdemon high dem_on 1k
Vdemoff dem_off 0 0

* DEVICE UNDER TEST
Xcore avdd 0 en enb chop chopb swap swapb dem_on dem_off dem_off dem_off dem_off dem_off
+ dem_off dem_on dem_on dem_on dem_on dem_on
+ pg pg da db ptat_core
Xstart avddstart 0 en enb pg startup
* Once started, the start-up block draws its threshold current from avdd, read here
Vstart avdd avddstart 0

* IPTAT COPIES OF THE OTHER BLOCKS
* The macro has 16 units on pg outside the core and start-up (vbe_conv 10, integrator 3, steering 2,
* vcm_ref 1), vbe_conv's power-down clamp and 100 fF of wire. Two of the units are the measurement copy.
Vcopy copy 0 0.7
XC1 copy pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u
XC2 copy pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u
XC3 copy pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u
XC4 copy pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u
XC5 copy pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u
XC6 copy pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u
XC7 copy pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u
XC8 copy pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u
XC9 copy pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u
XC10 copy pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u
XC11 copy pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u
XC12 copy pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u
XC13 copy pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u
XC14 copy pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u
XCLAMP pg en avddcopy avddcopy sg13_hv_pmos w=1u l=1u
XWPG pg 0 cparasitic c=100f

* IPTAT MEASUREMENT COPY
Vmeas meas 0 0.7
XM1 meas pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u
XM2 meas pg avddcopy avddcopy sg13_hv_pmos w=6u l=66u

* THRESHOLD
* A second start-up block on its own supply, enabled, with its pg swept at DC below avdd. The unit current
* at which its kick falls through half the supply is the threshold.
Vtripdd tripdd 0 {vdd}
Vtripen tripen 0 {vdd}
Vtripenb tripenb 0 0
Vtrippg tripdd trippg 0
Xtrip tripdd 0 tripen tripenb trippg startup
Vunit unit 0 0.7
XU unit trippg tripdd tripdd sg13_hv_pmos w=6u l=66u

.control
save i(vmeas) i(vdd) i(vstart)

* START FROM THE OPERATING POINT
tran 50n 216u 0 100n
linearize i(vmeas) i(vdd) i(vstart)

* samples at en + 20 us and en + 200 us on the 50 ns grid
let iptat = i(vmeas)
let supply = -i(vdd)
let ifinal = iptat[4300]
let err20 = 100*(iptat[700] - ifinal)/ifinal
let iua = ifinal*1e6
let sua = supply[4300]*1e6

* The figure is the signed error of largest magnitude from 20 us after en to the end, so a ring that
* happens to cross zero at 20 us does not pass.
let settling = 100*(iptat[700,4300] - ifinal)/ifinal
let high = vecmax(settling)
let low = vecmin(settling)
let below = abs(low) gt abs(high)
let err_op = below*low + (1 - below)*high
set err_op = "$&err_op"
echo "iptat_err_op_pct = $&err_op"
echo "iptat_err_20us_pct = $&err20"
echo "iptat_final_ua = $&iua"
echo "core_supply_ua = $&sua"

* start-up current once started
let startup = i(vstart)
let startup_ua = startup[4300]*1e6
echo "startup_current_ua = $&startup_ua"
set unit_final = "$&ifinal"

* START FROM THE SUPPLY RAMP
alterparam ramped=1
reset
tran 50n 216u 0 100n
linearize i(vmeas)
let iptat = i(vmeas)
let ifinal = iptat[4300]
let err20 = 100*(iptat[700] - ifinal)/ifinal
let settling = 100*(iptat[700,4300] - ifinal)/ifinal
let high = vecmax(settling)
let low = vecmin(settling)
let below = abs(low) gt abs(high)
let err_ramp = below*low + (1 - below)*high
echo "iptat_err_ramp_pct = $&err_ramp"
echo "iptat_err_ramp_20us_pct = $&err20"

* the locked figure is the worse start
let err_op = $err_op
let worse = abs(err_ramp) gt abs(err_op)
let err = worse*err_ramp + (1 - worse)*err_op
echo "iptat_err_pct = $&err"

* threshold margin, the final unit current over the unit current at the threshold
save v(tripdd) v(xtrip.kick) i(vunit)
dc vtrippg 0 2.5 2m
let half = 0.5*v(tripdd)[0]
meas dc itrip find i(vunit) when v(xtrip.kick)=$&half fall=1
let threshold_ua = itrip*1e6
let margin = $unit_final/2/itrip
echo "threshold_ua = $&threshold_ua"
echo "threshold_margin = $&margin"
.endc
.end
