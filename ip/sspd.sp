* sspd, sub-sampling phase detector
.subckt sspd vdd vss inp inn smp smpb hp hn

* main samplers, track while smp is low
xmpp inp smp holdp vdd sg13_lv_pmos w=8u l=0.13u ng=4   $ 8 um: 500 ohm at the 0.85 V common mode; wider adds more junction than it saves
xmnp inp smpb holdp vss sg13_lv_nmos w=2u l=0.13u ng=1   $ 2 um: carries the bottom of the swing where the pmos fades
xmpn inn smp holdn vdd sg13_lv_pmos w=8u l=0.13u ng=4   $ matches the other side
xmnn inn smpb holdn vss sg13_lv_nmos w=2u l=0.13u ng=1   $ matches the other side

* charge compensation, half size, clocked opposite to the switch
xmcpp holdp smpb holdp vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ half of the main pmos: takes back its channel charge at hold
xmcnp holdp smp holdp vss sg13_lv_nmos w=1u l=0.13u ng=1   $ half of the main nmos
xmcpn holdn smpb holdn vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ matches the other side
xmcnn holdn smp holdn vss sg13_lv_nmos w=1u l=0.13u ng=1   $ matches the other side

* hold capacitors
xchp holdp vss cap_cmim w=2.6u l=2.6u   $ 10 fF: the switches add 14 fF; more capacitance costs track bandwidth
xchn holdn vss cap_cmim w=2.6u l=2.6u   $ matches the other side

* pump gate isolation, closed only while holding
xmip holdp smpb hp vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ small: 4 kohm settles the pump gate node within 40 ps
xmin holdp smp hp vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ minimum width, helps near the bottom of the range
xmisp holdn smpb hn vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ matches the other side
xmisn holdn smp hn vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ matches the other side

* isolation charge compensation, clocked opposite to the isolation switch
xmkpp hp smp hp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ half of the isolation pmos: the pump gate keeps its held value while tracking
xmknp hp smpb hp vss sg13_lv_nmos w=0.25u l=0.13u ng=1   $ half of the isolation nmos
xmkpn hn smp hn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ matches the other side
xmknn hn smpb hn vss sg13_lv_nmos w=0.25u l=0.13u ng=1   $ matches the other side

* dummy samplers, track while smp is high
xmpdp inp smpb dp vdd sg13_lv_pmos w=8u l=0.13u ng=4   $ copy of the main switch
xmndp inp smp dp vss sg13_lv_nmos w=2u l=0.13u ng=1   $ copy of the main switch
xmpdn inn smpb dn vdd sg13_lv_pmos w=8u l=0.13u ng=4   $ copy of the main switch
xmndn inn smp dn vss sg13_lv_nmos w=2u l=0.13u ng=1   $ copy of the main switch

* dummy hold nodes, loaded like the main ones
xmcpdp dp smp dp vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ copy of the compensation device
xmcndp dp smpb dp vss sg13_lv_nmos w=1u l=0.13u ng=1   $ copy of the compensation device
xmcpdn dn smp dn vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ copy of the compensation device
xmcndn dn smpb dn vss sg13_lv_nmos w=1u l=0.13u ng=1   $ copy of the compensation device
xcdp dp vss cap_cmim w=2.6u l=2.6u   $ copy of the hold capacitor
xcdn dn vss cap_cmim w=2.6u l=2.6u   $ copy of the hold capacitor
xmidp dp smp dip vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ copy of the isolation pmos, open while the dummy tracks
xmiedp dp smpb dip vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ copy of the isolation nmos
xmidn dn smp din vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ copy of the isolation pmos, open while the dummy tracks
xmiedn dn smpb din vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ copy of the isolation nmos
.ends sspd
