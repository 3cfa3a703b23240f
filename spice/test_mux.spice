.subckt test_mux avdd vss test testb da db dvbe_p dvbe_n

* TRANSMISSION GATES TO THE TEST PINS
XMNP dvbe_p test db vss sg13_hv_nmos w=2u l=0.45u   ; a few kOhm on, against a meter of 1 GOhm or more
XMPP dvbe_p testb db avdd sg13_hv_pmos w=2u l=0.45u
XMNN dvbe_n test da vss sg13_hv_nmos w=2u l=0.45u
XMPN dvbe_n testb da avdd sg13_hv_pmos w=2u l=0.45u
.ends test_mux
