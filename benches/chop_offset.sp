chop_offset: PTAT core and VBE converter held in the four chop and swap states
.param chopv=0 swapv=0

* SUPPLY AND HELD CONTROL LINES
* The supply ramps from zero and each transient runs with uic, so no powered-down operating point is needed.
Vavdd avdd 0 pwl(0 0 1u {vdd})
* The held states are read at the end of a power-up transient, because the loop's zero-current
* operating point makes a plain .op unreliable.
Ven en_source 0 pwl(0 0 2u 0 2.002u {vdd})
Ren en_source en 1k
Venb enb_source 0 pwl(0 0 1u {vdd} 2u {vdd} 2.002u 0)
Renb enb_source enb 1k
Vchop chop_source 0 {chopv*vdd}
Rchop chop_source chop 1k
Vchopb chopb_source 0 {(1-chopv)*vdd}
Rchopb chopb_source chopb 1k
Vswap swap_source 0 {swapv*vdd}
Rswap swap_source swap 1k
Vswapb swapb_source 0 {(1-swapv)*vdd}
Rswapb swapb_source swapb 1k
Vhigh high 0 {vdd}
Vlow low 0 0

* MIRROR PAIR 0 HELD ON THE 1I NODE
Vdemon dem_on 0 {vdd}
Vdemoff dem_off 0 0

* BLOCKS
XCORE avdd 0 en enb chop chopb swap swapb dem_on dem_off dem_off dem_off dem_off dem_off
+ dem_off dem_on dem_on dem_on dem_on dem_on
+ pg pg da db ptat_core
XSTART avdd 0 en enb pg startup
XVBE avdd 0 en enb pg vg vg ladtop nb vbe vbe_conv
XTRIM avdd 0 ladtop low low low low low high high high high high high low trim_ladder
XMUX avdd 0 low high low high da db vbe 0 dvbe_p dvbe_n test_mux

* MODULATOR CURRENTS INTO THE VIRTUAL GROUND
XSTEER avdd 0 pg nb low high sum dump steering
Vsum sum 0 1.4
Vdump dump 0 1.4

.control
save i(Vsum) i(Vdump) v(xcore.sp) v(xcore.sn) v(da) v(db)
foreach state 00 01 10 11
  if $state eq 00
    alterparam chopv=0
    alterparam swapv=0
  end
  if $state eq 01
    alterparam chopv=0
    alterparam swapv=1
  end
  if $state eq 10
    alterparam chopv=1
    alterparam swapv=0
  end
  if $state eq 11
    alterparam chopv=1
    alterparam swapv=1
  end
  reset
  tran 0.2u 150u 0 2u uic
  let last = length(time) - 1
  let i_ptat = i(Vsum)[last]
  let i_be = -i(Vdump)[last]
  let v_input = v(xcore.sp)[last] - v(xcore.sn)[last]
  let dvbe = v(db)[last] - v(da)[last]
  if $state eq 01
    let dvbe = v(da)[last] - v(db)[last]
  end
  if $state eq 11
    let dvbe = v(da)[last] - v(db)[last]
  end
  echo "i_ptat_$state = $&i_ptat"
  echo "i_be_$state = $&i_be"
  echo "v_input_$state = $&v_input"
  echo "dvbe_$state = $&dvbe"
end
.endc
.end
