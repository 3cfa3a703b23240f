.subckt steering avdd vss pg nb bs bsb sum dump

* CASCODE BIAS REFERENCES
* Each cascode is biased from a unit diode that carries its own device's current, Iptat for the source and
* Ibe/2 for the sink, so the split of headroom holds from -40 to 105 C. pmid carries Ibe/2 and nmid Iptat.
XNPB pmid nb vss vss sg13_hv_nmos w=3u l=133u        ; NMOS unit, Ibe/2
XPPB pmid pmid avdd avdd sg13_hv_pmos w=6u l=66u     ; PMOS unit as a diode
XPNB nmid pg avdd avdd sg13_hv_pmos w=6u l=66u       ; PMOS unit, Iptat
XNNB nmid nmid vss vss sg13_hv_nmos w=3u l=133u      ; NMOS unit as a diode

* CASCODE BIAS FOR THE PTAT SOURCE
XNPS pbias nmid vss vss sg13_hv_nmos w=3u l=133u     ; Iptat
XRPB pdio pbias vss rppd w=0.5u l=1200u b=0          ; 0.62 MOhm, 0.3 V below the diode at 27 C
XPPD pdio pdio avdd avdd sg13_hv_pmos w=6u l=66u     ; tracks the source's Vsg

* CASCODE BIAS FOR THE IBE SINK
XPNS nbias pmid avdd avdd sg13_hv_pmos w=6u l=66u    ; Ibe/2
XRNB nbias ndio vss rppd w=0.5u l=1200u b=0          ; 0.62 MOhm, 0.3 V above the diode at 27 C
XNND ndio ndio vss vss sg13_hv_nmos w=3u l=133u      ; tracks the sink's Vgs

* IPTAT SOURCE
XPS psrc pg avdd avdd sg13_hv_pmos w=6u l=66u        ; one Iptat unit, 0.5 uA
XCPS psrc avdd cap_cmim w=10u l=10u                  ; 150 fF holds the node while the cascode is still off at start-up
XPC pdrn pbias psrc avdd sg13_hv_pmos w=6u l=2u      ; cascode
XPSI sum bs pdrn avdd sg13_hv_pmos w=0.5u l=0.45u    ; into the integrator while bs = 0
XPSD dump bsb pdrn avdd sg13_hv_pmos w=0.5u l=0.45u  ; into the dump while bs = 1

* IBE SINK
XNS nsrc nb vss vss sg13_hv_nmos w=3u l=133u         ; one NMOS unit, Ibe/2
XCNS nsrc vss cap_cmim w=10u l=10u                   ; 150 fF, as on the source side
XNC ndrn nbias nsrc vss sg13_hv_nmos w=3u l=2u       ; cascode
XNSI sum bs ndrn vss sg13_hv_nmos w=0.5u l=0.45u     ; out of the integrator while bs = 1
XNSD dump bsb ndrn vss sg13_hv_nmos w=0.5u l=0.45u   ; out of the dump while bs = 0
.ends steering
