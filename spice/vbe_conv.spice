.subckt vbe_conv avdd vss en enb pg vgo vg ladtop nb vbe

* Q3 BIAS, FOUR IPTAT UNITS
XPQ0 vbe pg avdd avdd sg13_hv_pmos w=6u l=66u           ; Iptat unit, 0.5 uA
XPQ1 vbe pg avdd avdd sg13_hv_pmos w=6u l=66u
XPQ2 vbe pg avdd avdd sg13_hv_pmos w=6u l=66u
XPQ3 vbe pg avdd avdd sg13_hv_pmos w=6u l=66u

* Q3, SIXTEEN UNITS
* Self-heating off as in the PTAT core's diodes.
XQ00 vbe vbe vss vss npn13G2 Nx=1 selft=0                       ; 16 draws of the 10 % area error average to 2.5 %
XQ01 vbe vbe vss vss npn13G2 Nx=1 selft=0
XQ02 vbe vbe vss vss npn13G2 Nx=1 selft=0
XQ03 vbe vbe vss vss npn13G2 Nx=1 selft=0
XQ04 vbe vbe vss vss npn13G2 Nx=1 selft=0
XQ05 vbe vbe vss vss npn13G2 Nx=1 selft=0
XQ06 vbe vbe vss vss npn13G2 Nx=1 selft=0
XQ07 vbe vbe vss vss npn13G2 Nx=1 selft=0
XQ08 vbe vbe vss vss npn13G2 Nx=1 selft=0
XQ09 vbe vbe vss vss npn13G2 Nx=1 selft=0
XQ10 vbe vbe vss vss npn13G2 Nx=1 selft=0
XQ11 vbe vbe vss vss npn13G2 Nx=1 selft=0
XQ12 vbe vbe vss vss npn13G2 Nx=1 selft=0
XQ13 vbe vbe vss vss npn13G2 Nx=1 selft=0
XQ14 vbe vbe vss vss npn13G2 Nx=1 selft=0
XQ15 vbe vbe vss vss npn13G2 Nx=1 selft=0

* FIRST STAGE
* top drives the side that feeds the second stage, so the loop through the pass device is negative.
XPT0 tail pg avdd avdd sg13_hv_pmos w=6u l=66u          ; tail, two Iptat units
XPT1 tail pg avdd avdd sg13_hv_pmos w=6u l=66u
XPI0 mirror vbe tail tail sg13_hv_pmos w=6u l=66u       ; 396 um2 for low offset, strong inversion keeps gm low
XPI1 stage1 top tail tail sg13_hv_pmos w=6u l=66u
XNL0 mirror mirror vss vss sg13_hv_nmos w=8u l=100u     ; twice the W/L of 4/100: 0.2 V less Vgs, which the pair needs at fast; twice the area holds the offset
XNL1 stage1 mirror vss vss sg13_hv_nmos w=8u l=100u

* SECOND STAGE
XPS0 vgo pg avdd avdd sg13_hv_pmos w=6u l=66u           ; load, four Iptat units
XPS1 vgo pg avdd avdd sg13_hv_pmos w=6u l=66u
XPS2 vgo pg avdd avdd sg13_hv_pmos w=6u l=66u
XPS3 vgo pg avdd avdd sg13_hv_pmos w=6u l=66u
XNS0 vgo stage1 vss vss sg13_hv_nmos w=2u l=22u         ; the mirror's Vgs at 0.5 uA with an eighteenth of its gate area
XNS1 vgo stage1 vss vss sg13_hv_nmos w=2u l=22u
XNS2 vgo stage1 vss vss sg13_hv_nmos w=2u l=22u
XNS3 vgo stage1 vss vss sg13_hv_nmos w=2u l=22u

* MILLER COMPENSATION
XRZ stage1 zero vss rppd w=0.5u l=1000u b=0             ; 510 kOhm, 5.6 times 1/gm of the second stage at 27 C, so the zero is in the left half plane
XCC zero vgo cap_cmim w=55u l=55u                       ; 4.5 pF against the 2.7 pF of the pass and copy gates

* PASS DEVICE AND R2
XPP top vg avdd avdd sg13_hv_pmos w=6u l=66u            ; one 396 um2 device for Ibe, matched by the output copy
XR2_00 top r01 vss rppd w=1u l=80u b=0                 ; R1 unit, 28 of them
XR2_01 r01 r02 vss rppd w=1u l=80u b=0
XR2_02 r02 r03 vss rppd w=1u l=80u b=0
XR2_03 r03 r04 vss rppd w=1u l=80u b=0
XR2_04 r04 r05 vss rppd w=1u l=80u b=0
XR2_05 r05 r06 vss rppd w=1u l=80u b=0
XR2_06 r06 r07 vss rppd w=1u l=80u b=0
XR2_07 r07 r08 vss rppd w=1u l=80u b=0
XR2_08 r08 r09 vss rppd w=1u l=80u b=0
XR2_09 r09 r10 vss rppd w=1u l=80u b=0
XR2_10 r10 r11 vss rppd w=1u l=80u b=0
XR2_11 r11 r12 vss rppd w=1u l=80u b=0
XR2_12 r12 r13 vss rppd w=1u l=80u b=0
XR2_13 r13 r14 vss rppd w=1u l=80u b=0
XR2_14 r14 r15 vss rppd w=1u l=80u b=0
XR2_15 r15 r16 vss rppd w=1u l=80u b=0
XR2_16 r16 r17 vss rppd w=1u l=80u b=0
XR2_17 r17 r18 vss rppd w=1u l=80u b=0
XR2_18 r18 r19 vss rppd w=1u l=80u b=0
XR2_19 r19 r20 vss rppd w=1u l=80u b=0
XR2_20 r20 r21 vss rppd w=1u l=80u b=0
XR2_21 r21 r22 vss rppd w=1u l=80u b=0
XR2_22 r22 r23 vss rppd w=1u l=80u b=0
XR2_23 r23 r24 vss rppd w=1u l=80u b=0
XR2_24 r24 r25 vss rppd w=1u l=80u b=0
XR2_25 r25 r26 vss rppd w=1u l=80u b=0
XR2_26 r26 r27 vss rppd w=1u l=80u b=0
XR2_27 r27 r28 vss rppd w=1u l=80u b=0
XR2_28 r28 ladtop vss rppd w=1u l=62.10u b=0            ; fill, so that R2 and the ladder at code 32 make 30 units

* IBE OUTPUT COPY
* NMOS unit w=3u l=133u (399 um2). At 0.5 uA its overdrive is 0.54, 0.64 and 0.78 V at -40, 27 and 105 C,
* and nb sits near 1.28 V, so the steering sink needs about 0.8 V across it.
XPC nb vg avdd avdd sg13_hv_pmos w=6u l=66u             ; matches the pass device
XNB0 nb nb vss vss sg13_hv_nmos w=3u l=133u            ; two NMOS units, the steering sink is one
XNB1 nb nb vss vss sg13_hv_nmos w=3u l=133u

* WIRE LOADS
XWQ vbe vss cparasitic c=30f
XWT top vss cparasitic c=20f
XWG vgo vss cparasitic c=50f

* POWER DOWN
* The clamps are small and long enough to leak well under 1 nA at 105 C.
XDG vgo en avdd avdd sg13_hv_pmos w=1u l=1u
XDP pg en avdd avdd sg13_hv_pmos w=1u l=1u
XDS stage1 enb vss vss sg13_hv_nmos w=1u l=1u
XDM mirror enb vss vss sg13_hv_nmos w=1u l=1u
XDQ vbe enb vss vss sg13_hv_nmos w=1u l=1u
XDB nb enb vss vss sg13_hv_nmos w=1u l=1u

.ends vbe_conv
