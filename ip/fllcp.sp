* Helper loop charge pump
.subckt fllcp vdd vss up dn en ref ib vctrl

* Let the enable through while the reference is low, and hold it while it is high. The logic
* changes en just after a rising reference edge, where a PFD pulse may be in flight, so the change
* reaches the pump once the reference has fallen, half a period later. A reference stopped high
* opens the latch once it has been high for longer than any reference high time, so that ref_lost
* still turns the pump off while the PFD holds DN.
xmprefinv refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the two timer switches
xmnrefinv refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the two timer switches

* time the reference's high phase
xmptimer tcharge refb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ charges the timer while the reference is high
xrtimer tcharge timer vss rppd w=0.5u l=58u b=0 $ 30 kohm, 9 ns with the capacitor, opens 6.2 to 9.8 ns after the rise over the corners
xctimer timer vss cap_cmim w=14u l=14u $ 300 fF, reaches about a quarter of VDD in a 2.75 ns high phase
xmntimer timer refb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ empties the timer within the shortest low phase, 2.25 ns
xmpfresh fresh timer vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ high until the timer passes half of VDD
xmnfresh fresh timer vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ high until the timer passes half of VDD

* open while the reference is low or stopped high
xmpopenref open ref vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand of ref and fresh
xmpopenfresh open fresh vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ nand of ref and fresh
xmnopenref open ref nopen vss sg13_lv_nmos w=1u l=0.13u ng=1 $ twice the unit width, two in series
xmnopenfresh nopen fresh vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ twice the unit width, two in series
xmpshut shut open vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ drives the two latch gates
xmnshut shut open vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the two latch gates

* latch the enable
xmnpass en open latch vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ passes en while open
xmppass en shut latch vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ passes en while open
xmpstore enb latch vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ complement of the latched enable
xmnstore enb latch vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ complement of the latched enable
xmpdrive enl enb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives 14 um of enable gates
xmndrive enl enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ drives 14 um of enable gates
xmnhold enl shut latch vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ closes the loop while shut
xmphold enl open latch vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ closes the loop while shut

* mirror the bias input with a low-voltage cascode
xrnref ib nref vss rppd w=0.5u l=19u b=0 $ 10 kohm gives 100 mV of drain headroom to the reference
xmncasref nref ib nmid vss sg13_lv_nmos w=4u l=0.5u ng=1 $ cascode unit, wide for low drop
xmnref nmid nref vss vss sg13_lv_nmos w=2u l=1u ng=1 $ 10 uA unit at low overdrive, long for matching

* gate the nmos bias line
xmenpass nref enl nbias vss sg13_lv_nmos w=1u l=0.13u ng=1 $ passes the gate voltage, no dc current
xmenoff nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds every sink off while disabled

* build the pmos reference
xmnpsrc pleg nbias vss vss sg13_lv_nmos w=6u l=1u ng=3 $ 3 units, 30 uA for the pmos reference
xmnpcas pref ib pleg vss sg13_lv_nmos w=12u l=0.5u ng=3 $ cascode of the 3 units
xrpref pbias pref vss rppd w=0.5u l=10u b=0 $ 5 kohm gives 150 mV of drain headroom to the reference
xmpcasref pbias pref pmid vdd sg13_lv_pmos w=16u l=0.35u ng=2 $ cascode unit, short for low drop
xmpref pmid pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 $ 30 uA unit at low overdrive
xmpoff pbias enl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ holds every source off while disabled

* steer the up current
* The dump branches sink into diode loads near mid-range instead of a buffer at vctrl.
* Each source then keeps its drain within about 0.2 V between states at any vctrl.
xmpsrc psrc pbias vdd vdd sg13_lv_pmos w=144u l=0.5u ng=18 $ 9 reference units, 270 uA
xmpcas pcas pref psrc vdd sg13_lv_pmos w=144u l=0.35u ng=18 $ 9 cascode units
xmpon vctrl upb pcas vdd sg13_lv_pmos w=36u l=0.13u ng=12 $ 60 mV drop at 270 uA at the slow corner
xmpdump pdump updel pcas vdd sg13_lv_pmos w=36u l=0.13u ng=12 $ matches the output switch
xmndumpload pdump pdump vss vss sg13_lv_nmos w=8u l=0.5u ng=2 $ holds the dump node near mid-range

* steer the down current
xmnsrc nsrc nbias vss vss sg13_lv_nmos w=54u l=1u ng=27 $ 27 reference units, 270 uA
xmncas ncas ib nsrc vss sg13_lv_nmos w=108u l=0.5u ng=27 $ 27 cascode units
xmnon vctrl dndel ncas vss sg13_lv_nmos w=15u l=0.13u ng=6 $ 30 mV drop at 270 uA at the slow corner
xmndump ndump dnb ncas vss sg13_lv_nmos w=15u l=0.13u ng=6 $ matches the output switch
xmpdumpload ndump ndump vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 $ holds the dump node near mid-range

* drive the switches
* Gate UP and DN with the enable ahead of the switches. With only the bias lines cut, a PFD pulse
* still closed an output switch and shared the cascode node's charge with vctrl.
xmpupinv upb up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the 36 um switch and the next gate
xmpupen upb enl vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ holds the up switch off while disabled
xmnupinv upb up upn vss sg13_lv_nmos w=4u l=0.13u ng=2 $ twice the inverter's width, in series with the enable device
xmnupen upn enl vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ series enable device of the up nand
xmpupdel updel upb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ dump switch turns off one gate later
xmnupdel updel upb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ dump switch turns off one gate later
xmpdninv dnb dn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ drives the 15 um dump switch and the next gate
xmpdnen dnb enl vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ holds the down switch off while disabled
xmndninv dnb dn dnn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ twice the inverter's width, in series with the enable device
xmndnen dnn enl vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ series enable device of the down nand
xmpdndel dndel dnb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ output switch turns on one gate after the dump
xmndndel dndel dnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ output switch turns on one gate after the dump
.ends fllcp
