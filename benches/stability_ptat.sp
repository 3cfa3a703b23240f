ptat core loop gain with the choppers held

* SUPPLY AND CONTROLS
Vdd avdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vchopset chopset 0 0
Vswapset swapset 0 0
Echop chop 0 chopset 0 {vdd}
Echopb chopb avdd chopset 0 {-vdd}
Eswap swap 0 swapset 0 {vdd}
Eswapb swapb avdd swapset 0 {-vdd}

* MIRROR PAIR 0 HELD ON THE 1I NODE
Vdemon dem_on 0 {vdd}
Vdemoff dem_off 0 0

* DEVICE UNDER TEST
* The loop is broken between pgo and pg by the probe pair below.
Xcore avdd 0 en enb chop chopb swap swapb dem_on dem_off dem_off dem_off dem_off dem_off
+ dem_off dem_on dem_on dem_on dem_on dem_on
+ pgo pg da db ptat_core
Xstart avdd 0 en enb pg startup

* IPTAT COPIES OF THE OTHER BLOCKS
* The macro has 16 units on pg outside the core and start-up (vbe_conv 10, integrator 3, steering 2,
* vcm_ref 1), vbe_conv's power-down clamp and 100 fF of wire. Two of the units are the measurement copy.
Vcopy copy 0 0.7
XC1 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC2 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC3 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC4 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC5 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC6 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC7 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC8 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC9 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC10 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC11 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC12 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC13 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XC14 copy pg avdd avdd sg13_hv_pmos w=6u l=66u
XCLAMP pg en avdd avdd sg13_hv_pmos w=1u l=1u
XWPG pg 0 cparasitic c=100f
Vmeas meas 0 0.7
XM1 meas pg avdd avdd sg13_hv_pmos w=6u l=66u
XM2 meas pg avdd avdd sg13_hv_pmos w=6u l=66u

* LOOP PROBE
* Middlebrook double injection: a series voltage and a shunt current, one at a time.
Vinj pg pgo dc 0 ac 0
Iinj 0 pg dc 0 ac 0

* OPERATING POINT GUESS
* The kit's rppd and npn13G2 models can fail gmin stepping from a poor start, worst when cold, so the solver
* starts near the running point. The guesses follow the corner through vdd (3.0 V cold, 3.6 V hot), and a
* 1 TOhm shunt on every node carries it over the singular start. The shunt moves the gain by under 0.1 dB.
.option rshunt=1e12
.param vbe={0.63-(vdd-3.3)/3} vgn={0.56-(vdd-3.3)*0.35} vpg={vdd-1.32-(vdd-3.3)*0.2}
.nodeset v(pg)={vpg} v(pgo)={vpg} v(da)={vbe} v(db)={vbe+0.043} v(xstart.sense)={vdd-0.1} v(xstart.kick)=0
.nodeset v(xstart.bias)=0.65 v(xstart.deg)=0.06 v(xstart.dk)=0
.nodeset v(xcore.ta)={vbe+0.043} v(xcore.tb)={vbe+0.26}
.nodeset v(xcore.i1)={vbe+0.043} v(xcore.i5)={vbe+0.26} v(xcore.sp)={vbe+0.043} v(xcore.sn)={vbe+0.043}
.nodeset v(xcore.xamp.g1)={vbe+0.043} v(xcore.xamp.g2)={vbe+0.043} v(xcore.xamp.tail)={1.33-(vdd-3.3)*0.75}
.nodeset v(xcore.xamp.n1)={vgn} v(xcore.xamp.n2)={vgn} v(xcore.xamp.gn)={vgn} v(xcore.xamp.y)={vgn} v(xcore.xamp.yc)={vgn}

.control
* ngspice falls back on a transient operating point where gmin and source stepping fail, 10 us long by
* default. At slow it stopped there with vbe_conv out of regulation, so the stability decks run it for 300 us.
optran 1 1 1 100n 300u 0
save v(pg) v(pgo) i(vinj) i(vmeas)
let pm = vector(4)
let gain = vector(4)
let negative = 1
let state = 0
foreach sw 0 1
  foreach ch 0 1
    alter vswapset dc = $sw
    alter vchopset dc = $ch
    let pm[state] = -999
    let gain[state] = -999
    let good = 0

    * operating point, rejected if it failed or found the zero-current state
    set before = "$curplot"
    op
    set after = "$curplot"
    strcmp same "$before" "$after"
    if $same ne 0
      let good = (i(vmeas) gt 0.3u) and (i(vmeas) lt 3u)
    end

    * voltage injection
    if good = 1
      alter vinj acmag = 1
      alter iinj acmag = 0
      set before = "$curplot"
      ac dec 20 0.01 100meg
      set vplot = "$curplot"
      strcmp same "$before" "$vplot"
      if $same = 0
        let good = 0
      else
        let tvolt = -v(pgo)/v(pg)
      end
    end

    * current injection
    if good = 1
      alter vinj acmag = 0
      alter iinj acmag = 1
      ac dec 20 0.01 100meg
      set after = "$curplot"
      strcmp same "$vplot" "$after"
      if $same = 0
        let good = 0
      end
    end

    if good = 1
      let tcurr = i(vinj)/(1 - i(vinj))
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
        let pm[state] = 180 + pcross
      end
      let gain[state] = db(t[0])
      if real(t[0]) le 0
        let pm[state] = -999
        let good = 0
      end
    end

    if good = 0
      let negative = 0
    end
    let state = state + 1
  end
end

* states in order: swap 0 chop 0, swap 0 chop 1, swap 1 chop 0, swap 1 chop 1
let pm0 = min(pm[0], pm[2])
let pm1 = min(pm[1], pm[3])
let gmin = min(min(gain[0], gain[1]), min(gain[2], gain[3]))
echo "pm_phase0_deg = $&pm0"
echo "pm_phase1_deg = $&pm1"
echo "dc_gain_min_db = $&gmin"
echo "dc_loop_negative = $&negative"
.endc
.end
