.subckt trim_ladder avdd vss top trim0 trim1 trim2 trim3 trim4 trim5 trimb0 trimb1 trimb2 trimb3 trimb4 trimb5

* BINARY SEGMENTS
* One LSB is 0.1265 % of R2 plus the ladder at code 32 (30 rppd units, 619 kOhm, 785 Ohm a step), 0.21 C
* per code at 27 C. The steps shrink toward code 63, and this LSB takes both ends past 6.4 C, where
* 0.121 % stopped at +6.17 C.
* Every segment is rppd w=1u like R1 and R2, and each length includes the 71 Ohm of the two
* heads of its instance.
XR5 top n5 vss rppd w=1u l=97.48u b=0   ; 32 LSB
XR4 n5 n4 vss rppd w=1u l=48.60u b=0     ; 16 LSB
XR3 n4 n3 vss rppd w=1u l=24.16u b=0     ; 8 LSB
XR2 n3 n2 vss rppd w=1u l=11.95u b=0     ; 4 LSB
XR1 n2 n1 vss rppd w=1u l=5.83u b=0      ; 2 LSB
XR0 n1 vss vss rppd w=1u l=2.78u b=0     ; 1 LSB

* BYPASS SWITCHES
* trimbK high shorts segment K. A switch is 23 Ohm on at 27 C (0.03 LSB), 34 Ohm at slow process, 3.0 V and 105 C.
XS5 top trimb5 n5 vss sg13_hv_nmos w=60u l=0.45u ng=6
XS4 n5 trimb4 n4 vss sg13_hv_nmos w=60u l=0.45u ng=6
XS3 n4 trimb3 n3 vss sg13_hv_nmos w=60u l=0.45u ng=6
XS2 n3 trimb2 n2 vss sg13_hv_nmos w=60u l=0.45u ng=6
XS1 n2 trimb1 n1 vss sg13_hv_nmos w=60u l=0.45u ng=6
XS0 n1 trimb0 vss vss sg13_hv_nmos w=60u l=0.45u ng=6

.ends trim_ladder
