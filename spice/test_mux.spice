.subckt test_mux avdd vss test testb sel selb da db vbe vbe_gnd dvbe_p dvbe_n

* DVBE OR Q3'S VBE
* sel high puts Q3's VBE on dvbe_p against the ground line from Q3's own emitters on dvbe_n. Every input lies
* below 1 V, so a lone NMOS with its gate at avdd passes it.
XMPD mp selb db vss sg13_hv_nmos w=2u l=0.45u    ; in series with the pin gates, against a meter of 1 GOhm or more
XMPV mp sel vbe vss sg13_hv_nmos w=2u l=0.45u
XMND mn selb da vss sg13_hv_nmos w=2u l=0.45u
XMNV mn sel vbe_gnd vss sg13_hv_nmos w=2u l=0.45u

* TRANSMISSION GATES TO THE TEST PINS
XMNP dvbe_p test mp vss sg13_hv_nmos w=2u l=0.45u   ; a few kOhm on, against a meter of 1 GOhm or more
XMPP dvbe_p testb mp avdd sg13_hv_pmos w=2u l=0.45u
XMNN dvbe_n test mn vss sg13_hv_nmos w=2u l=0.45u
XMPN dvbe_n testb mn avdd sg13_hv_pmos w=2u l=0.45u
.ends test_mux
