.subckt level_down dvdd vss in out

* INPUT FILTER
* qb's 3.3 V edge coupled through the gate-drain capacitance and drove out to 1.46 V and -0.22 V. About 4 ns
* of RC keeps out within 30 mV of its rails. bs is read by the logic at the next clock edge, so the delay is free.
XRIN in gate vss rppd w=0.5u l=190u b=0     ; about 100 kOhm
XCIN gate vss cap_cmim w=5u l=5u           ; about 37 fF

* THICK-OXIDE INVERTER ON DVDD
XMP out gate dvdd dvdd sg13_hv_pmos w=4u l=0.45u     ; input swings to avdd, so only the low level turns it on
XMN out gate vss vss sg13_hv_nmos w=2u l=0.45u
.ends level_down
