.subckt chop_amp avdd vss en enb chop chopb inp inn pg out

* INPUT CHOPPER
* inp reaches g2 while chop=0 and g1 while chop=1, so inp always raises out.
XSI1 g2 chopb inp vss sg13_hv_nmos w=1u l=0.45u   ; inputs sit below 1 V, so an NMOS driven to avdd is well on
XSI2 g1 chopb inn vss sg13_hv_nmos w=1u l=0.45u
XSI3 g1 chop inp vss sg13_hv_nmos w=1u l=0.45u
XSI4 g2 chop inn vss sg13_hv_nmos w=1u l=0.45u

* TAIL
XT1 tail pg avdd avdd sg13_hv_pmos w=6u l=66u   ; Iptat unit, 1 uA tail from two
XT2 tail pg avdd avdd sg13_hv_pmos w=6u l=66u

* INPUT PAIR
* Bulk at the tail keeps the threshold low enough for a 0.5 V input common mode.
XM1 n1 g1 tail tail sg13_hv_pmos w=40u l=4u   ; weak inversion for gm, 160 um2 for about 0.4 mV sigma
XM2 n2 g2 tail tail sg13_hv_pmos w=40u l=4u

* MIRROR LOAD
* Long and narrow, so its gm is under half the pair's and its threshold mismatch reaches the input at 0.45 times.
XM3 n1 gn vss vss sg13_hv_nmos w=10u l=32u   ; 320 um2, 0.25 mV of input offset sigma against 0.51 mV from the pair
XM4 n2 gn vss vss sg13_hv_nmos w=10u l=32u

* LOAD CHOPPER
* The diode side of the mirror follows chop, so the offsets of the pair and of the load both change sign.
XSL1 gn chopb n1 vss sg13_hv_nmos w=1u l=0.45u   ; carries gate current only
XSL2 y chopb n2 vss sg13_hv_nmos w=1u l=0.45u
XSL3 gn chop n2 vss sg13_hv_nmos w=1u l=0.45u
XSL4 y chop n1 vss sg13_hv_nmos w=1u l=0.45u

* SECOND STAGE
XM6A out y vss vss sg13_hv_nmos w=5u l=16u   ; the load's current density, so y rests at gn; separate units average their mismatch
XM6B out y vss vss sg13_hv_nmos w=5u l=16u
XM6C out y vss vss sg13_hv_nmos w=5u l=16u
XM6D out y vss vss sg13_hv_nmos w=5u l=16u
XM6E out y vss vss sg13_hv_nmos w=5u l=16u
XM6F out y vss vss sg13_hv_nmos w=5u l=16u
XM6G out y vss vss sg13_hv_nmos w=5u l=16u
XM6H out y vss vss sg13_hv_nmos w=5u l=16u
XM6I out y vss vss sg13_hv_nmos w=5u l=16u
XM6J out y vss vss sg13_hv_nmos w=5u l=16u
XM6K out y vss vss sg13_hv_nmos w=5u l=16u
XM6L out y vss vss sg13_hv_nmos w=5u l=16u
XM6M out y vss vss sg13_hv_nmos w=5u l=16u
XM6N out y vss vss sg13_hv_nmos w=5u l=16u
XM6O out y vss vss sg13_hv_nmos w=5u l=16u
XM6P out y vss vss sg13_hv_nmos w=5u l=16u
XL out pg avdd avdd sg13_hv_pmos w=12u l=8.25u   ; 16 Iptat units' W/L, 8 uA on 99 um2 so pg carries little of its own gate

* COMPENSATION
* Most of the Miller capacitance (XCC) is emptied while en=0 by holding its free plate yc at avdd. At power-up
* it lifts y, so the second stage pulls pg down at once instead of y being driven below vss by the falling pg.
* XCD is never emptied and sizes the lift, so that y is near its running level when pg reaches its own.
* Any offset after the load chopper is not chopped, so y must rest at gn rather than at a mismatched level.
XCC yc out cap_cmim w=43u l=43u   ; 2.8 pF, swept: 1.5 pF rings past the load mirror's pole, 3.0 pF settles slowly from below
XCD y out cap_cmim w=10u l=5u    ; 0.075 pF, sized on the drawn core with the mirror's pair wiring
XSC yc en y vss sg13_hv_nmos w=2u l=0.45u
XPY yc en avdd avdd sg13_hv_pmos w=1u l=0.45u

* POWER DOWN
XCG gn enb vss vss sg13_hv_nmos w=1u l=0.45u
XCY y enb vss vss sg13_hv_nmos w=1u l=0.45u
.ends chop_amp
