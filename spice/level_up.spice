.subckt level_up dvdd avdd vss in out outb

* INPUT COMPLEMENT ON DVDD
XMPI inb in dvdd dvdd sg13_hv_pmos w=2u l=0.45u    ; thick oxide on 1.08 V, wide for the slow corner
XMNI inb in vss vss sg13_hv_nmos w=1u l=0.45u

* CROSS-COUPLED SHIFTER
XMN1 xb in vss vss sg13_hv_nmos w=4u l=0.45u       ; 1.08 V gate drive must overpower the PMOS load
XMN2 x inb vss vss sg13_hv_nmos w=4u l=0.45u
XMP1 xb x avdd avdd sg13_hv_pmos w=0.3u l=2u       ; weak and long so the pull-downs win at ss, -40 C
XMP2 x xb avdd avdd sg13_hv_pmos w=0.3u l=2u

* OUTPUT INVERTERS ON AVDD
XMP3 out xb avdd avdd sg13_hv_pmos w=2u l=0.45u
XMN3 out xb vss vss sg13_hv_nmos w=1u l=0.45u
XMP4 outb x avdd avdd sg13_hv_pmos w=2u l=0.45u
XMN4 outb x vss vss sg13_hv_nmos w=1u l=0.45u
.ends level_up
