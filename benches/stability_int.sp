stability_int integrator loop gain with the macro's own loads, Tian probe between otao and out

* SUPPLY AND HELD CONTROLS
Vdd avdd 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Vlow low 0 0
Vhigh high 0 {vdd}
Vbsset bsset 0 0
Ebs bsx 0 bsset 0 {vdd}
Ebsb bsbx avdd bsset 0 {-vdd}
Rbs bsx q 1k
Rbsb bsbx qb 1k
Vclkset clkset 0 0
Eclk clkx 0 clkset 0 {vdd}
Eclkb clkbx avdd clkset 0 {-vdd}
Rclk clkx clk 1k
Rclkb clkbx clkb 1k

* MIRROR PAIR 0 HELD ON THE 1I NODE
Vdemon dem_on 0 {vdd}
Vdemoff dem_off 0 0

* PTAT CORE AND START-UP
Xcore avdd 0 en enb low high low high dem_on dem_off dem_off dem_off dem_off dem_off
+ dem_off dem_on dem_on dem_on dem_on dem_on
+ pg pg da db ptat_core
Xstart avdd 0 en enb pg startup

* VBE CONVERTER AND TRIM CODE 32
XVBE avdd 0 en enb pg vg vg ladtop nb vbe vbe_conv
XTRIM avdd 0 ladtop low low low low low high high high high high high low trim_ladder

* MODULATOR AS IN THE MACRO
* The steering's bs and bsb and the comparator's clock come from the bench and are held in each state.
XVCM avdd 0 en enb pg vcm dump vcm_ref
XSTEER avdd 0 pg nb q qb sum dump steering
XINT avdd 0 en enb pg low high vcm sum otao out integrator
XCMP avdd 0 en enb clk clkb vcm out cq cqb comparator

* WIRE LOADS OF THE TOP
XWPG pg 0 cparasitic c=100f
XWNB nb 0 cparasitic c=40f
XWSUM sum 0 cparasitic c=30f
XWOUT out 0 cparasitic c=40f
XWVCM vcm 0 cparasitic c=60f
XWDUMP dump 0 cparasitic c=30f
XWQ cq 0 cparasitic c=20f
XWQB cqb 0 cparasitic c=20f

* DC PATH
* The held steering leaves up to an Iptat unit on sum. 200 kOhm from out closes the loop at DC with out
* within 0.15 V of vcm. Its corner with the 20 pF feedback cap is near 40 kHz, far below the crossover.
Rdc out sum 200k

* TIAN PROBE
Vi out otao dc 0 ac 0
Ii 0 otao dc 0 ac 0

* OPERATING POINT GUESS
* 10 GOhm from every node to ground carries the solver over the singular start. With the drawn core and
* 1 TOhm the operating point failed at slow. Against 1 TOhm, the margins at tt and fast moved by 1.3 degrees
* or less.
.option rshunt=1e10
.param vbe={0.63-(vdd-3.3)/3} vgn={0.56-(vdd-3.3)*0.35} vpg={vdd-1.32-(vdd-3.3)*0.2}
.nodeset v(pg)={vpg} v(da)={vbe} v(db)={vbe+0.043} v(xstart.sense)={vdd-0.1} v(xstart.kick)=0
.nodeset v(xstart.bias)=0.65 v(xstart.deg)=0.06 v(xstart.dk)=0
.nodeset v(xcore.ta)={vbe+0.043} v(xcore.tb)={vbe+0.26}
.nodeset v(xcore.i1)={vbe+0.043} v(xcore.i5)={vbe+0.26} v(xcore.sp)={vbe+0.043} v(xcore.sn)={vbe+0.043}
.nodeset v(xcore.xamp.g1)={vbe+0.043} v(xcore.xamp.g2)={vbe+0.043} v(xcore.xamp.tail)={1.33-(vdd-3.3)*0.75}
.nodeset v(xcore.xamp.n1)={vgn} v(xcore.xamp.n2)={vgn} v(xcore.xamp.gn)={vgn} v(xcore.xamp.y)={vgn} v(xcore.xamp.yc)={vgn}
.nodeset v(vg)={vdd-1.6} v(vbe)={vbe-0.02} v(xvbe.top)={vbe-0.02} v(xvbe.tail)=1.9 v(xvbe.mirror)=1.1 v(xvbe.stage1)=1.1 v(nb)=1.3
.nodeset v(vcm)=1.4 v(dump)=1.4 v(sum)=1.4 v(out)=1.4 v(otao)=1.4
.nodeset v(xsteer.psrc)={vdd-0.63} v(xsteer.pmid)={vdd-1.3} v(xsteer.pdio)={vdd-1.32} v(xsteer.pbias)={vdd-1.63} v(xsteer.pdrn)=1.47
.nodeset v(xsteer.nsrc)=0.74 v(xsteer.nmid)=1.29 v(xsteer.ndio)=1.27 v(xsteer.nbias)=1.57 v(xsteer.ndrn)=1.39
.nodeset v(xint.nb)=0.66 v(xint.tail)=0.63 v(xint.mirror)=0.74 v(xint.casl)=0.29 v(xint.casr)=0.29 v(xint.vcn)=1.03
.nodeset v(xint.pb)={vdd-0.93} v(xint.vcp)={vdd-1.32} v(xint.foldl)={vdd-0.56} v(xint.foldr)={vdd-0.59}
.nodeset v(xvbe.tail)={vdd-1.37}
.nodeset v(xvcm.nr)=0.66 v(xvcm.xstack.r1)=1.34 v(xvcm.xstack.r2)=1.26 v(xvcm.xstack.r3)=1.19 v(xvcm.xstack.r4)=1.11 v(xvcm.xstack.r5)=1.04 v(xvcm.xstack.r6)=0.963 v(xvcm.xstack.r7)=0.888 v(xvcm.xstack.r8)=0.814 v(xvcm.xstack.r9)=0.739
.nodeset v(xvcm.xbuf.bm)={vdd-0.83} v(xvcm.xbuf.btail)=0.63

.control
* ngspice falls back on a transient operating point where gmin and source stepping fail, 10 us long by
* default. At slow it stopped there with vbe_conv out of regulation, so the stability decks run it for 300 us.
* At a 100 ns step it stopped with 'timestep too small' in one held state at tt on the drawn core with the
* diode clamps, so this deck steps at 50 ns.
optran 1 1 1 50n 300u 0
save v(out) v(otao) v(vcm) v(pg) v(avdd) v(vbe) v(xvbe.top) i(vi)
let pm = vector(4)
let gain = vector(4)
let state = 0
foreach bs 0 1
  foreach clock 0 1
    alter vbsset dc = $bs
    alter vclkset dc = $clock
    let pm[state] = -999
    let gain[state] = -999
    let good = 0

    * operating point, rejected if it failed or the core sits at zero current
    set before = "$curplot"
    op
    set after = "$curplot"
    strcmp same "$before" "$after"
    if $same ne 0
      let good = (v(pg) lt v(avdd) - 0.5) and (v(vcm) gt 0.5) and (abs(v(xvbe.top) - v(vbe)) lt 20m)
      let shift = (v(out) - v(vcm))*1e3
      echo "out_shift_bs{$bs}_clk{$clock}_mv = $&shift"
    end

    * voltage injection
    if good = 1
      alter vi acmag = 1
      alter ii acmag = 0
      set before = "$curplot"
      ac dec 20 1k 1g
      set vplot = "$curplot"
      strcmp same "$before" "$vplot"
      if $same = 0
        let good = 0
      else
        let tvolt = -v(otao)/v(out)
      end
    end

    * current injection
    if good = 1
      alter vi acmag = 0
      alter ii acmag = 1
      ac dec 20 1k 1g
      set after = "$curplot"
      strcmp same "$vplot" "$after"
      if $same = 0
        let good = 0
      end
    end

    if good = 1
      let tcurr = -(1 + i(vi))/i(vi)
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
        let fc = frequency[n-1] + (frequency[n] - frequency[n-1])*m1/(m1 - m2)
        echo "crossover_bs{$bs}_clk{$clock}_hz = $&fc"
      end
      let gain[state] = db(t[0])
      if real(t[0]) le 0
        let pm[state] = -999
      end
    end
    let state = state + 1
  end
end

* states in order: bs 0 clk 0, bs 0 clk 1, bs 1 clk 0, bs 1 clk 1
let pm_deg = min(min(pm[0], pm[1]), min(pm[2], pm[3]))
let gmin = min(min(gain[0], gain[1]), min(gain[2], gain[3]))
echo "pm_deg = $&pm_deg"
echo "dc_gain_min_db = $&gmin"
.endc
.end
