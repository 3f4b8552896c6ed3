* c2c, CML to CMOS clock converter
.subckt c2c vdd vss inp inn en ck

* enable
xpen en_bar en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xnen en_bar en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1

* differential first stage, DC-coupled from div2cml
xn1p xd inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2   $ 4 um: switches the tail with div2cml's 0.4 V of swing
xn1n x inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2   $ 4 um: loads inn like inp
xntail tail en vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ 1.5 um: about 200 uA at tt, off while en is low
xp1d xd xd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ 4 um: mirror diode, pole far above 3.5 GHz
xp1m x xd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2   $ 4 um: copies the inp side onto x

* Couple x into a self-biased inverter. Its own feedback resistor centres its input on its
* threshold at every corner, so the duty cycle stays near half.
xcf x f cap_cmim w=5u l=5u   $ 40 fF: about 0.8 of the swing on x reaches the inverter gate
xrf g f vss rppd w=0.5u l=40u b=0   $ 21 kohm: self-bias with a corner near 200 MHz
xp2 g f vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2   $ 3 um: threshold near mid-rail
xn2 g f vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1   $ 1.5 um: as above

* Hold f low while disabled, so ck rests at 0 V.
xnhold f en_bar vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ 0.5 um: holds f against the 21 kohm feedback

* Drive ck with a threshold below the first inverter's. With a still input g rests at the
* first inverter's threshold, and ck then rests low instead of mid-rail, where every TSPC
* stack of div15 conducts and the divider can toggle on its own.
xp3 ck g vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3   $ 6 um: drives the first div23 cell's clock, about 15 fF
xn3 ck g vss vss sg13_lv_nmos w=4u l=0.13u ng=2   $ 4 um: PMOS to NMOS 1.5 against the first inverter's 2

* estimated wire loads
cw_x x vss 0.5f
cw_xd xd vss 0.3f
cw_tail tail vss 0.3f
cw_f f vss 0.3f
cw_g g vss 0.5f
cw_ck ck vss 1f
.ends c2c
