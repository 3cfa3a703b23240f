.subckt level_up_bare dvdd avdd vss in out outb

* INPUT COMPLEMENT ON DVDD
XMPI inb in dvdd dvdd sg13_hv_pmos w=2u l=0.45u    ; as in level_up
XMNI inb in vss vss sg13_hv_nmos w=1u l=0.45u

* CROSS-COUPLED SHIFTER
* The latch nodes are the outputs, so a loaded node rises slowly through the weak load (about 30 ns into the
* trim ladder's 0.2 pF). That suits lines that hold still or drive small gates.
XMN1 outb in vss vss sg13_hv_nmos w=4u l=0.45u
XMN2 out inb vss vss sg13_hv_nmos w=4u l=0.45u
XMP1 outb out avdd avdd sg13_hv_pmos w=0.3u l=2u
XMP2 out outb avdd avdd sg13_hv_pmos w=0.3u l=2u
.ends level_up_bare
