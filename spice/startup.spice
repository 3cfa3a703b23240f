.subckt startup avdd vss en enb pg

* SENSE COPY
XPS sense pg avdd avdd sg13_hv_pmos w=6u l=66u      ; Iptat unit, 0.5 uA at 27 C

* THRESHOLD SINK
* XNS is 40 times as wide as XNR and both run in weak inversion, so the sink current I obeys
* I*RS = n*VT*ln(40*Ib/I). Like Iptat it is a thermal voltage over rppd, and Ib enters only through the
* logarithm. The threshold sits at 13 to 19 % of the final unit current at every corner and crossing.
* Ib flows from avdd whatever pg, en and enb do, so the sink holds sense low in the zero-current state and
* through the supply ramp, while the level shifters' outputs are not yet defined.
XNB avdd avdd bias vss sg13_hv_nmos w=0.3u l=1200u  ; Ib, about 45 nA at 27 C, drawn in power-down too
XNR bias bias vss vss sg13_hv_nmos w=1u l=1u
XNS sense bias deg vss sg13_hv_nmos w=40u l=1u      ; about 90 nA at 27 C once started
XRS deg vss vss rppd w=0.5u l=1800u b=0             ; 0.94 MOhm
XCS sense enb vss vss sg13_hv_nmos w=1u l=1u        ; holds sense low while en=0

* KICK ENABLE
* kick = en and not sense. The pull-down is long, so kick falls only once sense reaches 1.8 to 2 V. sense
* has to slew there after Iptat passes the threshold, and the kick therefore ends near the final current.
* Released at the threshold itself, the core climbed the rest of the way at the amplifier's own pace and was
* up to 0.8 % off 20 us after en.
XP1 kick sense en avdd sg13_hv_pmos w=1u l=2u       ; from en, so nothing pulls kick up while en=0
XN6 kick sense vss vss sg13_hv_nmos w=1u l=18u
XN7 kick enb vss vss sg13_hv_nmos w=1u l=2u
XNK kick bias vss vss sg13_hv_nmos w=0.3u l=3u      ; a tenth of Ib, holds kick low while en and enb are both low

* KICK
* The resistor sets the kick at about 19 to 31 uA, so that it varies with supply and process far less than a
* bare device would. At half that current the loop at slow fell 27 to 39 % below its final current after the
* kick, and 20 us after en it was still up to 0.7 % off in five mismatch samples.
* XCK stretches the kick's release from about 40 to 130 ns at slow. The faster release stopped 3 to 5 of 100
* cold mismatch runs of the dvbe bench with 'timestep too small'.
XK pg kick dk vss sg13_hv_nmos w=4u l=1u
XRK dk vss vss rppd w=0.5u l=150u b=0               ; 78 kOhm
XCK kick vss cap_cmim w=12.9u l=12.9u               ; 0.25 pF
.ends startup
