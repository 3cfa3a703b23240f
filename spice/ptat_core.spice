.subckt ptat_core avdd vss en enb chop chopb swap swapb dem0 dem1 dem2 dem3 dem4 dem5
+ demb0 demb1 demb2 demb3 demb4 demb5 pgo pg da db

* MIRROR ROW
* Six pairs of units, each pair placed symmetrically about the row's centre: D 0 1 2 3 4 5 5 4 3 2 1 0 D.
XMD1 avdd avdd avdd avdd sg13_hv_pmos w=6u l=66u   ; dummy
XM0A p0 pg avdd avdd sg13_hv_pmos w=6u l=66u   ; Iptat unit, 396 um2 at 0.65 V overdrive for the 1:5 ratio
XM1A p1 pg avdd avdd sg13_hv_pmos w=6u l=66u
XM2A p2 pg avdd avdd sg13_hv_pmos w=6u l=66u
XM3A p3 pg avdd avdd sg13_hv_pmos w=6u l=66u
XM4A p4 pg avdd avdd sg13_hv_pmos w=6u l=66u
XM5A p5 pg avdd avdd sg13_hv_pmos w=6u l=66u
XM5B p5 pg avdd avdd sg13_hv_pmos w=6u l=66u
XM4B p4 pg avdd avdd sg13_hv_pmos w=6u l=66u
XM3B p3 pg avdd avdd sg13_hv_pmos w=6u l=66u
XM2B p2 pg avdd avdd sg13_hv_pmos w=6u l=66u
XM1B p1 pg avdd avdd sg13_hv_pmos w=6u l=66u
XM0B p0 pg avdd avdd sg13_hv_pmos w=6u l=66u
XMD2 avdd avdd avdd avdd sg13_hv_pmos w=6u l=66u   ; dummy

* DYNAMIC ELEMENT MATCHING
* demK high sends pair K to the 1I node and the other five pairs to the 5I node. Exactly one demK is high
* whenever en is high, or the 1I node has no source and the loop drives pg to its rail.
XE0I p0 dem0 i1 vss sg13_hv_nmos w=1u l=0.45u   ; in series with a current source, like the swap switches
XE0F p0 demb0 i5 vss sg13_hv_nmos w=1u l=0.45u
XE1I p1 dem1 i1 vss sg13_hv_nmos w=1u l=0.45u
XE1F p1 demb1 i5 vss sg13_hv_nmos w=1u l=0.45u
XE2I p2 dem2 i1 vss sg13_hv_nmos w=1u l=0.45u
XE2F p2 demb2 i5 vss sg13_hv_nmos w=1u l=0.45u
XE3I p3 dem3 i1 vss sg13_hv_nmos w=1u l=0.45u
XE3F p3 demb3 i5 vss sg13_hv_nmos w=1u l=0.45u
XE4I p4 dem4 i1 vss sg13_hv_nmos w=1u l=0.45u
XE4F p4 demb4 i5 vss sg13_hv_nmos w=1u l=0.45u
XE5I p5 dem5 i1 vss sg13_hv_nmos w=1u l=0.45u
XE5F p5 demb5 i5 vss sg13_hv_nmos w=1u l=0.45u

* POWER DOWN CLAMPS
* The supply ramp leaves the diode side charged to about 0.5 V, and at -40 C the diodes still hold it 300 us
* later. XDA and XDB empty it while en=0, so every enable starts from the same state.
XPC pg en avdd avdd sg13_hv_pmos w=1u l=0.45u   ; holds pg at avdd while en=0
XDA da enb vss vss sg13_hv_nmos w=1u l=0.45u   ; off, 23 pA at ff and 105 C, 16 ppm of the 1I branch
XDB db enb vss vss sg13_hv_nmos w=1u l=0.45u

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
