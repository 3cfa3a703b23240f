.subckt vcm_stack avdd vss enb pg vcm nr

* REFERENCE STACK
* Iptat flows into rppd and an NMOS diode. The I*R term is dVBE times a ratio of rppd values, so it holds
* over the resistor corners, and its rise with temperature offsets the falling Vgs.
XPU1 vcm pg avdd avdd sg13_hv_pmos w=6u l=66u      ; Iptat unit
XR1 vcm r1 vss rppd w=0.5u l=285u                  ; ten segments of about 147 kOhm, 0.73 V at 0.5 uA
XR2 r1 r2 vss rppd w=0.5u l=285u
XR3 r2 r3 vss rppd w=0.5u l=285u
XR4 r3 r4 vss rppd w=0.5u l=285u
XR5 r4 r5 vss rppd w=0.5u l=285u
XR6 r5 r6 vss rppd w=0.5u l=285u
XR7 r6 r7 vss rppd w=0.5u l=285u
XR8 r7 r8 vss rppd w=0.5u l=285u
XR9 r8 r9 vss rppd w=0.5u l=285u
XR10 r9 nr vss rppd w=0.5u l=285u
XMND nr nr vss vss sg13_hv_nmos w=4u l=4u          ; Vgs about 0.65 V at 0.5 uA, also the buffer tail reference
XCV vcm vss cap_cmim w=36u l=36u                   ; 2 pF against comparator kickback

* POWER DOWN CLAMPS
XDN1 vcm enb vss vss sg13_hv_nmos w=1u l=0.45u     ; clamps, minimum size
XDN2 nr enb vss vss sg13_hv_nmos w=1u l=0.45u
.ends vcm_stack

.subckt dump_buffer avdd vss en enb vcm nr fb vdump

* FOLLOWER
* fb is the inverting gate. vcm_ref ties it to vdump, and the stability bench breaks the loop there.
XMB1 bm vcm btail vss sg13_hv_nmos w=32u l=4u      ; weak inversion, so 0.6 uA of load moves vdump under 30 mV
XMB2 vdump fb btail vss sg13_hv_nmos w=32u l=4u    ; matches XMB1
XMBT btail nr vss vss sg13_hv_nmos w=20u l=4u ng=5 ; 2.5 uA, five times the stack diode
XMB3 bm bm avdd avdd sg13_hv_pmos w=12u l=4u       ; long to hold the systematic offset near 2 mV
XMB4 vdump bm avdd avdd sg13_hv_pmos w=12u l=4u    ; matches XMB3
XCD vdump vss cap_cmim w=36u l=36u                 ; 2 pF holds vdump through the steering edges

* POWER DOWN CLAMPS
XDN3 vdump enb vss vss sg13_hv_nmos w=1u l=0.45u
XDP1 bm en avdd avdd sg13_hv_pmos w=1u l=0.45u
.ends dump_buffer

.subckt vcm_ref avdd vss en enb pg vcm vdump
XSTACK avdd vss enb pg vcm nr vcm_stack
XBUF avdd vss en enb vcm nr vdump vdump dump_buffer
.ends vcm_ref
