trim_sweep Ibe of vbe_conv over all 64 trim codes

* SUPPLIES AND CONTROLS
Vdd avdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vtrim0 t0 0 0
Vtrim1 t1 0 0
Vtrim2 t2 0 0
Vtrim3 t3 0 0
Vtrim4 t4 0 0
Vtrim5 t5 0 0
Vtrimb0 tb0 0 0
Vtrimb1 tb1 0 0
Vtrimb2 tb2 0 0
Vtrimb3 tb3 0 0
Vtrimb4 tb4 0 0
Vtrimb5 tb5 0 0

* PTAT CORE STAND-IN
XPR pg pg avdd avdd sg13_hv_pmos w=6u l=66u
BR pg 0 I=0.5u*(temper+273.15)/300.15

* CONVERTER AND LADDER
X1 avdd 0 en enb pg vgo vgo ladtop nb vbe vbe_conv
Vibe ladtop ladin 0
XL avdd 0 ladin t0 t1 t2 t3 t4 t5 tb0 tb1 tb2 tb3 tb4 tb5 trim_ladder
XS sink nb 0 0 sg13_hv_nmos w=3u l=133u
Vsink sink 0 1.4

* STARTING POINT
.nodeset v(pg)={vdd-1.3} v(vgo)={vdd-1.6} v(vbe)=0.6 v(x1.top)=0.6 v(x1.tail)=1.9 v(x1.mirror)=1.1 v(x1.stage1)=1.1 v(nb)=1.3

* R1 REPLICA
Vr1 r1top 0 1
XR1A r1top r1mid 0 rppd w=1u l=80u b=0
XR1B r1mid 0 0 rppd w=1u l=80u b=0

.control
op
let supply = v(avdd)
set vs = "$&supply"

* CODE 32 FIRST
* Every step below is scaled by Ibe at code 32, so that point is solved before the loop.
alter vtrim5 dc = $vs
alter vtrimb0 dc = $vs
alter vtrimb1 dc = $vs
alter vtrimb2 dc = $vs
alter vtrimb3 dc = $vs
alter vtrimb4 dc = $vs
op
let ibe32 = i(vibe)
let alpha = v(x1.top)/ibe32*abs(i(vr1))
let ibe_code32_ua = ibe32*1e6
let vbe3_mv = v(vbe)*1e3
set ibe32 = "$&ibe32"
echo "ibe_code32_ua = $&ibe_code32_ua"
echo "vbe3_mv = $&vbe3_mv"
echo "alpha_code32 = $&alpha"

* ALL CODES
set code = 0
set stepmin = 1e3
set stepmax = -1e3
repeat 64
  let bits = $code
  let weight = 1
  foreach k 0 1 2 3 4 5
    let bit = floor(bits/weight) - 2*floor(bits/(2*weight))
    let level = bit*$vs
    let levelb = (1 - bit)*$vs
    alter vtrim$k dc = $&level
    alter vtrimb$k dc = $&levelb
    let weight = weight*2
  end
  op
  let ibe = i(vibe)
  if $code > 0
    let step = ($previous - ibe)/$ibe32*100
    if step < $stepmin
      set stepmin = "$&step"
    end
    if step > $stepmax
      set stepmax = "$&step"
    end
  end
  if $code = 0
    let ibe_code0 = ibe*1e6
    set ibe0 = "$&ibe_code0"
  end
  if $code = 63
    let ibe_code63 = ibe*1e6
    set ibe63 = "$&ibe_code63"
  end
  set previous = "$&ibe"
  let next = $code + 1
  set code = "$&next"
end

echo "lsb_pct_min = $stepmin"
echo "lsb_pct_max = $stepmax"
echo "ibe_code0_ua = $ibe0"
echo "ibe_code63_ua = $ibe63"
.endc
.end
