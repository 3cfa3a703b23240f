.subckt ptat_core avdd vss en enb chop chopb swap swapb pgo pg da db

* MIRROR ROW
* Row order D A A A A A B B A A A A A D, A for the 5I branch and B for the 1I branch.
XMD1 avdd avdd avdd avdd sg13_hv_pmos w=6u l=66u   ; dummy
XMA1 i5 pg avdd avdd sg13_hv_pmos w=6u l=66u   ; Iptat unit, 396 um2 at 0.65 V overdrive for the 1:5 ratio
XMA2 i5 pg avdd avdd sg13_hv_pmos w=6u l=66u
XMA3 i5 pg avdd avdd sg13_hv_pmos w=6u l=66u
XMA4 i5 pg avdd avdd sg13_hv_pmos w=6u l=66u
XMA5 i5 pg avdd avdd sg13_hv_pmos w=6u l=66u
XMB1 i1 pg avdd avdd sg13_hv_pmos w=6u l=66u
XMB2 i1 pg avdd avdd sg13_hv_pmos w=6u l=66u
XMA6 i5 pg avdd avdd sg13_hv_pmos w=6u l=66u
XMA7 i5 pg avdd avdd sg13_hv_pmos w=6u l=66u
XMA8 i5 pg avdd avdd sg13_hv_pmos w=6u l=66u
XMA9 i5 pg avdd avdd sg13_hv_pmos w=6u l=66u
XMA10 i5 pg avdd avdd sg13_hv_pmos w=6u l=66u
XMD2 avdd avdd avdd avdd sg13_hv_pmos w=6u l=66u   ; dummy

* POWER DOWN CLAMP
XPC pg en avdd avdd sg13_hv_pmos w=1u l=0.45u   ; holds pg at avdd while en=0

* CURRENT SWAP
* swap=0 sends 1I to ta and 5I to tb. The switches sit in series with current sources.
XSW1 ta swapb i1 vss sg13_hv_nmos w=1u l=0.45u   ; any on-resistance is fine in series with a current source
XSW2 tb swapb i5 vss sg13_hv_nmos w=1u l=0.45u
XSW3 tb swap i1 vss sg13_hv_nmos w=1u l=0.45u
XSW4 ta swap i5 vss sg13_hv_nmos w=1u l=0.45u

* SENSE SWAP
* sp is the top of the 1I branch and goes to inp, the amplifier input that raises pg. Per unit of current
* it moves by R1 + nVT/I against nVT/I at sn, so this is the negative feedback path in every state.
XSS1 sp swapb ta vss sg13_hv_nmos w=1u l=0.45u   ; carries no current
XSS2 sn swapb db vss sg13_hv_nmos w=1u l=0.45u
XSS3 sp swap tb vss sg13_hv_nmos w=1u l=0.45u
XSS4 sn swap da vss sg13_hv_nmos w=1u l=0.45u

* R1A AND R1B
XR1A1 ta ra vss rppd w=1u l=80u b=0   ; two units in series, 41 kOhm for 1 uA
XR1A2 ra da vss rppd w=1u l=80u b=0
XR1B1 tb rb vss rppd w=1u l=80u b=0
XR1B2 rb db vss rppd w=1u l=80u b=0

* DIODES
* Self-heating is off (selft=0). A unit carries at most 1.3 uA, about 10 mK of rise, and the kit's
* thermal node stopped whole-circuit runs with 'timestep too small' in QA.
* Two unit pairs a side in a cross-quad of pairs, A1 A2 B1 B2 / B3 B4 A3 A4.
XQA1 da da vss vss npn13G2 Nx=1 selft=0   ; unit emitter, separate instances for separate mismatch draws
XQA2 da da vss vss npn13G2 Nx=1 selft=0
XQB1 db db vss vss npn13G2 Nx=1 selft=0
XQB2 db db vss vss npn13G2 Nx=1 selft=0
XQB3 db db vss vss npn13G2 Nx=1 selft=0
XQB4 db db vss vss npn13G2 Nx=1 selft=0
XQA3 da da vss vss npn13G2 Nx=1 selft=0
XQA4 da da vss vss npn13G2 Nx=1 selft=0

* AMPLIFIER
XAMP avdd vss en enb chop chopb sp sn pg pgo chop_amp
.ends ptat_core
