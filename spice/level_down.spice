.subckt level_down dvdd vss in out

* THICK-OXIDE INVERTER ON DVDD
XMP out in dvdd dvdd sg13_hv_pmos w=4u l=0.45u     ; input swings to avdd, so only the low level turns it on
XMN out in vss vss sg13_hv_nmos w=2u l=0.45u
.ends level_down
