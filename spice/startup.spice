.subckt startup avdd vss en enb pg

* SENSE COPY
XPS sense pg avdd avdd sg13_hv_pmos w=6u l=66u   ; Iptat unit, 0.5 uA at 27 C

* THRESHOLD SINK
* The stack sinks about 0.15 uA, which sets both the threshold and the current drawn once started.
* Its gates stay at avdd, so sense is held low while en=0 and no stack node floats.
XN1 sense avdd s1 vss sg13_hv_nmos w=0.3u l=120u   ; 600 um of length in all, kept narrow for a small sense capacitance
XN2 s1 avdd s2 vss sg13_hv_nmos w=0.3u l=120u
XN3 s2 avdd s3 vss sg13_hv_nmos w=0.3u l=120u
XN4 s3 avdd s4 vss sg13_hv_nmos w=0.3u l=120u
XN5 s4 avdd vss vss sg13_hv_nmos w=0.3u l=120u

* KICK ENABLE
* kick = NOR(sense, enb)
XP1 nk sense avdd avdd sg13_hv_pmos w=1u l=2u   ; long enough to limit the crossing current
XP2 kick enb nk avdd sg13_hv_pmos w=1u l=2u
XN6 kick sense vss vss sg13_hv_nmos w=1u l=2u
XN7 kick enb vss vss sg13_hv_nmos w=1u l=2u

* KICK
* The amplifier's own power-up lift normally starts the core first. This kick is the backstop for every other
* zero-current state, and it is kept weak because on top of that lift it made the current overshoot when cold.
XK pg kick vss vss sg13_hv_nmos w=1u l=40u   ; about 5 uA, crosses the 0.7 V dead band of pg in under 10 us
.ends startup
