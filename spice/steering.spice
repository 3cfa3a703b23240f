.subckt steering avdd vss pg nb bs bsb sum dump

* CASCODE BIAS FOR THE PTAT SOURCE
XNPB pbias nb vss vss sg13_hv_nmos w=3u l=133u       ; NMOS unit, about 0.5 uA
XPPB1 pmid pmid avdd avdd sg13_hv_pmos w=6u l=66u    ; PMOS unit as a diode, tracks the source's Vsg
XPPB2 pbias pbias pmid avdd sg13_hv_pmos w=20u l=1u  ; wide, adds about 0.5 V of headroom for the source

* CASCODE BIAS FOR THE IBE SINK
XPNB nbias pg avdd avdd sg13_hv_pmos w=6u l=66u      ; PMOS unit, 0.5 uA
XNNB1 nmid nmid vss vss sg13_hv_nmos w=3u l=133u     ; NMOS unit as a diode, tracks the sink's Vgs
XNNB2 nbias nbias nmid vss sg13_hv_nmos w=20u l=1u   ; wide, adds about 0.5 V of headroom for the sink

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
