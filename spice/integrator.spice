.subckt integrator avdd vss en enb pg rst rstb vcm sum otao out

* BIAS FROM IPTAT UNITS
XPU1 nb pg avdd avdd sg13_hv_pmos w=6u l=66u       ; Iptat unit
XPU2 nb pg avdd avdd sg13_hv_pmos w=6u l=66u       ; Iptat unit
XPU3 vcn pg avdd avdd sg13_hv_pmos w=6u l=66u      ; Iptat unit
XMNB nb nb vss vss sg13_hv_nmos w=8u l=4u          ; 1 uA near weak inversion, low Vdsat for the tail
XMNP pb nb vss vss sg13_hv_nmos w=8u l=4u          ; 1 uA into the PMOS diode
XMNC vcp nb vss vss sg13_hv_nmos w=4u l=4u         ; 0.5 uA into the cascode bias diode
XMPB pb pb avdd avdd sg13_hv_pmos w=4u l=4u        ; 1 uA reference for the fold sources
XMPCB vcp vcp avdd avdd sg13_hv_pmos w=1u l=12u    ; W/L 1/72 of the cascode, leaves about 0.5 V on the fold sources
XMNCB vcn vcn vss vss sg13_hv_nmos w=1u l=16u      ; W/L 1/96 of the cascode, leaves about 0.3 V on the mirror

* INPUT PAIR AND TAIL
* NMOS pair, so a 1.4 V input leaves about 0.6 V on the tail and the fold sources sit 0.5 V below avdd.
XMN1 foldr sum tail vss sg13_hv_nmos w=20u l=2u    ; 2 uA in weak inversion for gm
XMN2 foldl vcm tail vss sg13_hv_nmos w=20u l=2u    ; matches XMN1
XMNT tail nb vss vss sg13_hv_nmos w=32u l=4u ng=4  ; 4 uA, four times the bias diode

* FOLDED CASCODE
XMP1 foldl pb avdd avdd sg13_hv_pmos w=14u l=4u    ; 3.5 uA, 2 uA to the pair and 1.5 uA down
XMP2 foldr pb avdd avdd sg13_hv_pmos w=14u l=4u    ; matches XMP1
XMP3 mirror vcp foldl foldl sg13_hv_pmos w=6u l=1u ; short and wide to keep the fold pole far out, bulk on source
XMP4 otao vcp foldr foldr sg13_hv_pmos w=6u l=1u   ; matches XMP3
XMN5 mirror vcn casl vss sg13_hv_nmos w=6u l=1u    ; short and wide to keep the mirror pole far out
XMN6 otao vcn casr vss sg13_hv_nmos w=6u l=1u      ; matches XMN5
XMN3 casl mirror vss vss sg13_hv_nmos w=6u l=4u    ; 1.5 uA, long for output resistance
XMN4 casr mirror vss vss sg13_hv_nmos w=6u l=4u    ; matches XMN3

* FEEDBACK CAP AND RESET
XCF sum out cap_cmim w=115u l=115u                 ; 20 pF, top plate on sum away from the substrate
XSN out rst sum vss sg13_hv_nmos w=1u l=0.45u      ; minimum size for low charge injection
XSP out rstb sum avdd sg13_hv_pmos w=1u l=0.45u    ; minimum size for low charge injection

* OUTPUT COMPENSATION
* The macro loads out with under 0.1 pF, which put the crossover near 25 MHz among the fold and mirror poles.
XCO out vss cap_cmim w=18u l=18u                   ; 0.5 pF brings it back below 10 MHz

* POWER DOWN CLAMPS
XDN1 nb enb vss vss sg13_hv_nmos w=1u l=0.45u      ; clamps, minimum size
XDN2 vcn enb vss vss sg13_hv_nmos w=1u l=0.45u
XDN3 mirror enb vss vss sg13_hv_nmos w=1u l=0.45u
XDN4 otao enb vss vss sg13_hv_nmos w=1u l=0.45u
XDN5 sum enb vss vss sg13_hv_nmos w=1u l=0.45u
XDP1 pb en avdd avdd sg13_hv_pmos w=1u l=0.45u
XDP2 vcp en avdd avdd sg13_hv_pmos w=1u l=0.45u

.ends integrator
