.subckt comparator avdd vss en enb clk clkb inp inn q qb

* STRONGARM
XM1 d1 inp tail vss sg13_hv_nmos w=4u l=1u         ; 4 um^2 for about 5 mV sigma offset
XM2 d2 inn tail vss sg13_hv_nmos w=4u l=1u         ; matches XM1
XMT tail clk gate vss sg13_hv_nmos w=4u l=0.45u    ; as wide as the pair, minimum length for speed
XME gate en vss vss sg13_hv_nmos w=4u l=0.45u      ; matches XMT
XM3 op om d1 vss sg13_hv_nmos w=2u l=0.45u         ; latch, minimum length for regeneration
XM4 om op d2 vss sg13_hv_nmos w=2u l=0.45u
XM5 op om avdd avdd sg13_hv_pmos w=2u l=0.45u
XM6 om op avdd avdd sg13_hv_pmos w=2u l=0.45u

* PRECHARGE
XR1 op clk avdd avdd sg13_hv_pmos w=1u l=0.45u     ; precharge and clamps, minimum size
XR2 om clk avdd avdd sg13_hv_pmos w=1u l=0.45u
XR3 d1 clk avdd avdd sg13_hv_pmos w=1u l=0.45u
XR4 d2 clk avdd avdd sg13_hv_pmos w=1u l=0.45u
XRE1 op en avdd avdd sg13_hv_pmos w=1u l=0.45u
XRE2 om en avdd avdd sg13_hv_pmos w=1u l=0.45u

* OUTPUT INVERTERS
* Identical loads on op and om keep the latch free of systematic offset.
XIP1 set op avdd avdd sg13_hv_pmos w=1u l=0.45u    ; minimum size, light load on the latch
XIN1 set op vss vss sg13_hv_nmos w=1u l=0.45u
XIP2 reset om avdd avdd sg13_hv_pmos w=1u l=0.45u
XIN2 reset om vss vss sg13_hv_nmos w=1u l=0.45u

* SR LATCH
* A rising set drives q high. The enb input of the q gate holds q = 0 while the block is off.
XSN1 q reset vss vss sg13_hv_nmos w=1u l=0.45u     ; NOR pull-downs, minimum size
XSN2 q qb vss vss sg13_hv_nmos w=1u l=0.45u
XSN3 q enb vss vss sg13_hv_nmos w=1u l=0.45u
XSP1 q reset sp1 avdd sg13_hv_pmos w=4u l=0.45u    ; series PMOS four times wider for a balanced edge
XSP2 sp1 qb sp2 avdd sg13_hv_pmos w=4u l=0.45u
XSP3 sp2 enb avdd avdd sg13_hv_pmos w=4u l=0.45u
XRN1 qb set vss vss sg13_hv_nmos w=1u l=0.45u
XRN2 qb q vss vss sg13_hv_nmos w=1u l=0.45u
XRP1 qb set rp1 avdd sg13_hv_pmos w=4u l=0.45u
XRP2 rp1 q avdd avdd sg13_hv_pmos w=4u l=0.45u

.ends comparator
