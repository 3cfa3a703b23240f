stability_vbe loop gain of vbe_conv, broken between vgo and vg

* SUPPLIES AND CONTROLS
Vdd avdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vtrim5 t5 0 {vdd}
Vtrimb5 tb5 0 0
Vtrim lo 0 0
Vtrimb hi 0 {vdd}

* MIRROR PAIR 0 HELD ON THE 1I NODE
Vdemon dem_on 0 {vdd}
Vdemoff dem_off 0 0

* PTAT CORE AND START-UP
* Iptat comes from the real core, so it follows the rppd and hbt corners, and pg carries the macro's
* other units (integrator 3, steering 2, vcm_ref 1) and its 100 fF of wire.
Xcore avdd 0 en enb lo hi lo hi dem_on dem_off dem_off dem_off dem_off dem_off
+ dem_off dem_on dem_on dem_on dem_on dem_on
+ pg pg da db ptat_core
Xstart avdd 0 en enb pg startup
Vcopy copy 0 0.7
XC1 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC2 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC3 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC4 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC5 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
Vmeas meas 0 0.7
XM meas pg avdd avdd sg13_hv_pmos w=6u l=66u
XWPG pg 0 cparasitic c=100f

* DEVICE UNDER TEST AT TRIM CODE 32
Vsup avdd avddvbe 0
XVBE avddvbe 0 en enb pg vgo vg ladtop nb vbe vbe_conv
Vibe ladtop ladin 0
XL avddvbe 0 ladin lo lo lo lo lo t5 hi hi hi hi hi tb5 trim_ladder
XWNB nb 0 cparasitic c=40f
XWVBE vbe 0 cparasitic c=60f
XS sink nb 0 0 sg13_hv_nmos w=3u l=133u
Vsink sink 0 1.4

* TEST MUX OFF
* Q3's node carries the route to the test pins and the mux's off switches, as in the macro.
XMUX avdd 0 lo hi lo hi da db vbe 0 pin_p pin_n test_mux

* LOOP PROBE
* Middlebrook double injection, a series voltage and a shunt current, one at a time.
Vinj vg vgo dc 0 ac 0
Iinj 0 vg dc 0 ac 0

* STARTING POINT
* As in stability_ptat, the core's guesses follow vdd (3.0 V cold, 3.6 V hot).
.option rshunt=1e12
.param vbe={0.63-(vdd-3.3)/3} vgn={0.56-(vdd-3.3)*0.35} vpg={vdd-1.32-(vdd-3.3)*0.2}
.nodeset v(pg)={vpg} v(da)={vbe} v(db)={vbe+0.043} v(xstart.sense)={vdd-0.1} v(xstart.kick)=0
.nodeset v(xstart.bias)=0.65 v(xstart.deg)=0.06 v(xstart.dk)=0
.nodeset v(xcore.ta)={vbe+0.043} v(xcore.tb)={vbe+0.26}
.nodeset v(xcore.i1)={vbe+0.043} v(xcore.i5)={vbe+0.26} v(xcore.sp)={vbe+0.043} v(xcore.sn)={vbe+0.043}
.nodeset v(xcore.xamp.g1)={vbe+0.043} v(xcore.xamp.g2)={vbe+0.043} v(xcore.xamp.tail)={1.33-(vdd-3.3)*0.75}
.nodeset v(xcore.xamp.n1)={vgn} v(xcore.xamp.n2)={vgn} v(xcore.xamp.gn)={vgn} v(xcore.xamp.y)={vgn} v(xcore.xamp.yc)={vgn}
.nodeset v(vgo)={vdd-1.6} v(vg)={vdd-1.6} v(vbe)={vbe-0.02} v(xvbe.top)={vbe-0.02} v(xvbe.tail)={vdd-1.37} v(xvbe.mirror)=1.1 v(xvbe.stage1)=1.1 v(nb)=1.3

.control
* ngspice falls back on a transient operating point where gmin and source stepping fail, 10 us long by
* default. At slow it stopped there with vbe_conv out of regulation, so the stability decks run it for 300 us.
optran 1 1 1 100n 300u 0
save v(vg) v(vgo) v(vbe) v(xvbe.top) v(pg) v(avdd) i(vinj) i(vibe) i(vsink) i(vsup) i(vmeas)
let pm_deg = -999
let dc_gain_db = -999
let good = 0

* operating point, rejected if it failed or the core sits at zero current
set before = "$curplot"
op
set after = "$curplot"
strcmp same "$before" "$after"
if $same ne 0
  let good = (i(vmeas) gt 0.1u) and (abs(v(xvbe.top) - v(vbe)) lt 20m)
  let iptat_ua = i(vmeas)*1e6
  let ibe_ua = i(vibe)*1e6
  let copy_err_pct = (-2*i(vsink)/i(vibe) - 1)*100
  let vbe3_mv = v(vbe)*1e3
  let supply_ua = i(vsup)*1e6
  echo "iptat_ua = $&iptat_ua"
  echo "ibe_ua = $&ibe_ua"
  echo "copy_err_pct = $&copy_err_pct"
  echo "vbe3_mv = $&vbe3_mv"
  echo "supply_ua = $&supply_ua"

  * input pair headroom, Vds - Vdsat
  let pair0_margin_mv = (@n.xvbe.xpi0.nsg13_hv_pmos[vds] - @n.xvbe.xpi0.nsg13_hv_pmos[vdss])*1e3
  let pair1_margin_mv = (@n.xvbe.xpi1.nsg13_hv_pmos[vds] - @n.xvbe.xpi1.nsg13_hv_pmos[vdss])*1e3
  echo "pair0_margin_mv = $&pair0_margin_mv"
  echo "pair1_margin_mv = $&pair1_margin_mv"

  * input offset, which the conversion does not chop
  let input_offset_uv = (v(xvbe.top) - v(vbe))*1e6
  echo "input_offset_uv = $&input_offset_uv"
end

* voltage injection
if good = 1
  alter vinj acmag = 1
  alter iinj acmag = 0
  set before = "$curplot"
  ac dec 20 1m 100meg
  set vplot = "$curplot"
  strcmp same "$before" "$vplot"
  if $same = 0
    let good = 0
  else
    let tvolt = -v(vgo)/v(vg)
  end
end

* current injection
if good = 1
  alter vinj acmag = 0
  alter iinj acmag = 1
  ac dec 20 1m 100meg
  set after = "$curplot"
  strcmp same "$vplot" "$after"
  if $same = 0
    let good = 0
  end
end

* T = (Tv Ti - 1)/(Tv + Ti + 2)
if good = 1
  let idrive = -i(vinj)
  let tcurr = -idrive/(idrive + 1)
  let tv = {$vplot}.tvolt
  let t = (tv*tcurr - 1)/(tv + tcurr + 2)

  * crossover from the count of points above unity gain
  let above = mag(t) gt 1
  let n = floor(mean(above)*length(above) + 0.5)
  let phase = 180/pi*cph(t)
  if (n gt 0) and (n lt length(t))
    let m1 = db(t[n-1])
    let m2 = db(t[n])
    let pcross = phase[n-1] + (phase[n] - phase[n-1])*m1/(m1 - m2)
    let pm_deg = 180 + pcross
    let ugf_hz = frequency[n-1] + (frequency[n] - frequency[n-1])*m1/(m1 - m2)
    echo "ugf_hz = $&ugf_hz"
  end
  let dc_gain_db = db(t[0])
  if real(t[0]) le 0
    let pm_deg = -999
  end
end
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
.endc
.end
