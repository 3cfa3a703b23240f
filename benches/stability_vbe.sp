stability_vbe loop gain of vbe_conv, broken between vgo and vg

* SUPPLIES AND CONTROLS
Vdd avdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vtrim5 t5 0 {vdd}
Vtrimb5 tb5 0 0
Vtrim lo 0 0
Vtrimb hi 0 {vdd}

* PTAT CORE STAND-IN
* Each copy gets its own diode-connected unit fed with 0.5 uA at 27 C, scaled with absolute temperature.
XPRA pga pga avdd avdd sg13_hv_pmos w=6u l=66u
BRA pga 0 I=0.5u*(temper+273.15)/300.15
XPRB pgb pgb avdd avdd sg13_hv_pmos w=6u l=66u
BRB pgb 0 I=0.5u*(temper+273.15)/300.15

* VOLTAGE INJECTION COPY
Vsupa avdd avdda 0
XA avdda 0 en enb pga vgoa vga ladtopa nba vbe_conv
Vibea ladtopa ladina 0
XLA avdda 0 ladina lo lo lo lo lo t5 hi hi hi hi hi tb5 trim_ladder
Vinja vga vgoa dc 0 ac 1
XSA sinka nba 0 0 sg13_hv_nmos w=3u l=133u
Vsinka sinka 0 1.4

* CURRENT INJECTION COPY
XB avdd 0 en enb pgb vgob vgb ladtopb nbb vbe_conv
XLB avdd 0 ladtopb lo lo lo lo lo t5 hi hi hi hi hi tb5 trim_ladder
Vmeasb vgb vgob dc 0
Iinjb 0 vgb dc 0 ac 1
XSB sinkb nbb 0 0 sg13_hv_nmos w=3u l=133u
Vsinkb sinkb 0 1.4

* STARTING POINT
.nodeset v(pga)={vdd-1.3} v(vgoa)={vdd-1.6} v(xa.vbe)=0.6 v(xa.top)=0.6 v(xa.tail)=1.9 v(xa.mirror)=1.1 v(xa.stage1)=1.1 v(nba)=1.3
.nodeset v(pgb)={vdd-1.3} v(vgob)={vdd-1.6} v(xb.vbe)=0.6 v(xb.top)=0.6 v(xb.tail)=1.9 v(xb.mirror)=1.1 v(xb.stage1)=1.1 v(nbb)=1.3

.control
op
let ibe = i(vibea)
let sink = -i(vsinka)
let vbe3 = v(xa.vbe)
let supply = i(vsupa)
let ibe_ua = ibe*1e6
let vbe3_mv = vbe3*1e3
let supply_ua = supply*1e6
let copy_err_pct = (2*sink/ibe - 1)*100
echo "ibe_ua = $&ibe_ua"
echo "copy_err_pct = $&copy_err_pct"
echo "vbe3_mv = $&vbe3_mv"
echo "supply_ua = $&supply_ua"

ac dec 20 1m 100meg
* Middlebrook double injection: T = (Tv Ti - 1)/(Tv + Ti + 2)
let tv = -v(vgoa)/v(vga)
let idrive = -i(vmeasb)
let ti = -idrive/(idrive + 1)
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac ugf_hz when tdb=0
meas ac phase_ugf find tph when tdb=0
let pm_deg = 180 + phase_ugf
let dc_gain_db = tdb[0]
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
