headroom of the steering's cascodes and switches, bs held in each state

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
XINT avdd 0 en enb pg low high vcm sum out out integrator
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
* As in stability_int, 200 kOhm from out to sum closes the integrator at DC with the steering held.
Rdc out sum 200k

* OPERATING POINT GUESS
* As in stability_int, 10 GOhm from every node to ground carries the solver over the singular start.
.option rshunt=1e10
.param vbe={0.63-(vdd-3.3)/3} vgn={0.56-(vdd-3.3)*0.35} vpg={vdd-1.32-(vdd-3.3)*0.2}
.nodeset v(pg)={vpg} v(da)={vbe} v(db)={vbe+0.043} v(xstart.sense)={vdd-0.1} v(xstart.kick)=0
.nodeset v(xcore.ta)={vbe+0.043} v(xcore.tb)={vbe+0.26}
.nodeset v(xcore.i1)={vbe+0.043} v(xcore.i5)={vbe+0.26} v(xcore.sp)={vbe+0.043} v(xcore.sn)={vbe+0.043}
.nodeset v(xcore.xamp.g1)={vbe+0.043} v(xcore.xamp.g2)={vbe+0.043} v(xcore.xamp.tail)={1.33-(vdd-3.3)*0.75}
.nodeset v(xcore.xamp.n1)={vgn} v(xcore.xamp.n2)={vgn} v(xcore.xamp.gn)={vgn} v(xcore.xamp.y)={vgn} v(xcore.xamp.yc)={vgn}
.nodeset v(vg)={vdd-1.6} v(vbe)={vbe-0.02} v(xvbe.top)={vbe-0.02} v(xvbe.tail)=1.9 v(xvbe.mirror)=1.1 v(xvbe.stage1)=1.1 v(nb)=1.3
.nodeset v(vcm)=1.4 v(dump)=1.4 v(sum)=1.4 v(out)=1.4
.nodeset v(xsteer.psrc)={vdd-0.63} v(xsteer.pmid)={vdd-1.3} v(xsteer.pdio)={vdd-1.32} v(xsteer.pbias)={vdd-1.63} v(xsteer.pdrn)=1.47
.nodeset v(xsteer.nsrc)=0.74 v(xsteer.nmid)=1.29 v(xsteer.ndio)=1.27 v(xsteer.nbias)=1.57 v(xsteer.ndrn)=1.39
.nodeset v(xint.nb)=0.66 v(xint.tail)=0.63 v(xint.mirror)=0.74 v(xint.casl)=0.29 v(xint.casr)=0.29 v(xint.vcn)=1.03
.nodeset v(xint.pb)={vdd-0.93} v(xint.vcp)={vdd-1.32} v(xint.foldl)={vdd-0.56} v(xint.foldr)={vdd-0.59}
.nodeset v(xvbe.tail)={vdd-1.37}
.nodeset v(xvcm.nr)=0.66 v(xvcm.xstack.r1)=1.34 v(xvcm.xstack.r2)=1.26 v(xvcm.xstack.r3)=1.19 v(xvcm.xstack.r4)=1.11 v(xvcm.xstack.r5)=1.04 v(xvcm.xstack.r6)=0.963 v(xvcm.xstack.r7)=0.888 v(xvcm.xstack.r8)=0.814 v(xvcm.xstack.r9)=0.739
.nodeset v(xvcm.xbuf.bm)={vdd-0.83} v(xvcm.xbuf.btail)=0.63

.control
* As in stability_int, ngspice's transient operating point runs for 300 us, and a point with vbe_conv
* out of regulation is not read.
optran 1 1 1 100n 300u 0

* Vds - Vdsat of the Iptat source and Ibe sink, their cascodes and the two switches that conduct
foreach bs 0 1
  alter vbsset dc = $bs
  set before = "$curplot"
  op
  set after = "$curplot"
  strcmp same "$before" "$after"
  let good = 0
  if $same ne 0
    let good = (v(pg) lt v(avdd) - 0.5) and (abs(v(xvbe.top) - v(vbe)) lt 20m)
  end
  if good = 1
    let source_mv = (@n.xsteer.xps.nsg13_hv_pmos[vds] - @n.xsteer.xps.nsg13_hv_pmos[vdss])*1e3
    let xpc_mv = (@n.xsteer.xpc.nsg13_hv_pmos[vds] - @n.xsteer.xpc.nsg13_hv_pmos[vdss])*1e3
    let sink_mv = (@n.xsteer.xns.nsg13_hv_nmos[vds] - @n.xsteer.xns.nsg13_hv_nmos[vdss])*1e3
    let xnc_mv = (@n.xsteer.xnc.nsg13_hv_nmos[vds] - @n.xsteer.xnc.nsg13_hv_nmos[vdss])*1e3
    echo "source_bs{$bs}_mv = $&source_mv"
    echo "xpc_bs{$bs}_mv = $&xpc_mv"
    echo "sink_bs{$bs}_mv = $&sink_mv"
    echo "xnc_bs{$bs}_mv = $&xnc_mv"
    if $bs = 0
      let xpsi_mv = (@n.xsteer.xpsi.nsg13_hv_pmos[vds] - @n.xsteer.xpsi.nsg13_hv_pmos[vdss])*1e3
      let xnsd_mv = (@n.xsteer.xnsd.nsg13_hv_nmos[vds] - @n.xsteer.xnsd.nsg13_hv_nmos[vdss])*1e3
      echo "xpsi_bs0_mv = $&xpsi_mv"
      echo "xnsd_bs0_mv = $&xnsd_mv"
    else
      let xpsd_mv = (@n.xsteer.xpsd.nsg13_hv_pmos[vds] - @n.xsteer.xpsd.nsg13_hv_pmos[vdss])*1e3
      let xnsi_mv = (@n.xsteer.xnsi.nsg13_hv_nmos[vds] - @n.xsteer.xnsi.nsg13_hv_nmos[vdss])*1e3
      echo "xpsd_bs1_mv = $&xpsd_mv"
      echo "xnsi_bs1_mv = $&xnsi_mv"
    end
  end
end
.endc
.end
