* sspd, sub-sampling phase detector
.subckt sspd vdd vss inp inn smp smpb hp hn

* main samplers, track while smp is low
xmpp inp smp holdp vdd sg13_lv_pmos w=18u l=0.13u ng=9   $ 18 um: carries the swing near the 0.8 V common mode, where the lock point sits
xmnp inp smpb holdp vss sg13_lv_nmos w=4u l=0.13u ng=1   $ 4 um: carries the troughs, where the pmos has almost no drive
xmpn inn smp holdn vdd sg13_lv_pmos w=18u l=0.13u ng=9   $ matches the other side
xmnn inn smpb holdn vss sg13_lv_nmos w=4u l=0.13u ng=1   $ matches the other side

* charge compensation, half size, clocked opposite to the switch
xmcpp holdp smpb holdp vdd sg13_lv_pmos w=9u l=0.13u ng=4   $ half of the main pmos: takes back its channel charge at hold
xmcnp holdp smp holdp vss sg13_lv_nmos w=2u l=0.13u ng=1   $ half of the main nmos
xmcpn holdn smpb holdn vdd sg13_lv_pmos w=9u l=0.13u ng=4   $ matches the other side
xmcnn holdn smp holdn vss sg13_lv_nmos w=2u l=0.13u ng=1   $ matches the other side

* The hold capacitance is the switches' own, about 20 fF a node. A drawn capacitor costs
* track bandwidth, and kT/C on 20 fF is only 0.45 mV rms.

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
xmpdp inp smpb dp vdd sg13_lv_pmos w=18u l=0.13u ng=9   $ copy of the main switch
xmndp inp smp dp vss sg13_lv_nmos w=4u l=0.13u ng=1   $ copy of the main switch
xmpdn inn smpb dn vdd sg13_lv_pmos w=18u l=0.13u ng=9   $ copy of the main switch
xmndn inn smp dn vss sg13_lv_nmos w=4u l=0.13u ng=1   $ copy of the main switch

* dummy hold nodes, loaded like the main ones
xmcpdp dp smp dp vdd sg13_lv_pmos w=9u l=0.13u ng=4   $ copy of the compensation device
xmcndp dp smpb dp vss sg13_lv_nmos w=2u l=0.13u ng=1   $ copy of the compensation device
xmcpdn dn smp dn vdd sg13_lv_pmos w=9u l=0.13u ng=4   $ copy of the compensation device
xmcndn dn smpb dn vss sg13_lv_nmos w=2u l=0.13u ng=1   $ copy of the compensation device
xmidp dp smp dip vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ copy of the isolation pmos, open while the dummy tracks
xmiedp dp smpb dip vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ copy of the isolation nmos
xmidn dn smp din vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ copy of the isolation pmos, open while the dummy tracks
xmiedn dn smpb din vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ copy of the isolation nmos
.ends sspd
