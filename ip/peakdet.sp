* tank amplitude detector
.subckt peakdet vddvco vss vdd outp outn vth amp_ok

* bias current
xrref vdd nb vss rhigh w=0.5u l=35u b=0   $ 113 kohm: 7 uA reference
xmnb nb nb vss vss sg13_lv_nmos w=2u l=1u   $ 2/1 um: reference diode, long for matching
xmnp pb nb vss vss sg13_lv_nmos w=2u l=1u   $ 2/1 um: 7 uA into the PMOS diode
xmpb pb pb vdd vdd sg13_lv_pmos w=4u l=1u   $ 4/1 um: PMOS diode for the comparator tails

* raise vth by a resistor ratio
* The rectifier is biased at vth and its replica 1.17 times higher, so the threshold is a fixed
* fraction of vth.
xmot ot nb vss vss sg13_lv_nmos w=8u l=2u   $ 8/2 um: 14 uA tail
xmo1 o1 vth ot vss sg13_lv_nmos w=4u l=2u   $ 4/2 um: long pair for gain and offset
xmo2 vbuf fb ot vss sg13_lv_nmos w=4u l=2u   $ 4/2 um: matches the other input
xmo3 o1 o1 vdd vdd sg13_lv_pmos w=4u l=2u   $ 4/2 um: mirror load
xmo4 vbuf o1 vdd vdd sg13_lv_pmos w=4u l=2u   $ 4/2 um: mirror load
xrd1 vbuf fb vss rhigh w=0.5u l=20u b=0   $ 65 kohm: upper leg of the 1.17 ratio
xrd2 fb vss vss rhigh w=0.5u l=120u b=0   $ 390 kohm: 1.5 uA of divider current
xcbuf vbuf vss cap_cmim w=10u l=10u   $ 150 fF: compensates the loop
xcfb fb vss cap_cmim w=10u l=10u   $ 150 fF: quiet bias for the rectifier gates

* rectify the tank swing
xcrp outp grp cap_cmim w=5u l=5u   $ 38 fF: 0.85 of the swing reaches the gate, about 6 fF on the tank
xcrn outn grn cap_cmim w=5u l=5u   $ 38 fF: matches the other side
xrgp grp fb vss rhigh w=0.5u l=50u b=0   $ 160 kohm: input corner 26 MHz
xrgn grn fb vss rhigh w=0.5u l=50u b=0   $ 160 kohm: matches the other side
xmr1 vdd grp pk vss sg13_lv_nmos w=4u l=0.13u   $ 4 um: weak inversion for a sharp peak
xmr2 vdd grn pk vss sg13_lv_nmos w=4u l=0.13u   $ 4 um: matches the other side
xmrs pk nb vss vss sg13_lv_nmos w=2u l=1u   $ 2/1 um: 7 uA, the replica current twice over
xchold pk vss cap_cmim w=10u l=10u   $ 150 fF: 8 mV droop between peaks

* replica follower at the raised reference
xmrr vdd vbuf rf vss sg13_lv_nmos w=4u l=0.13u   $ 4 um: as one rectifier device
xmrrs rf nb vss vss sg13_lv_nmos w=1u l=1u   $ 1/1 um: half the rectifier current
xcrf rf vss cap_cmim w=10u l=10u   $ 150 fF: matches the hold node

* compare the rectified level with the replica
xmat sa pb vdd vdd sg13_lv_pmos w=4u l=1u   $ 4/1 um: 7 uA tail
xma1 da1 pk sa vdd sg13_lv_pmos w=4u l=0.5u   $ 4 um: PMOS pair for inputs near 0.3 V
xma2 outa rf sa vdd sg13_lv_pmos w=4u l=0.5u   $ 4 um: matches the other input
xma3 da1 da1 vss vss sg13_lv_nmos w=1u l=1u   $ 1/1 um: mirror load
xma4 outa da1 vss vss sg13_lv_nmos w=1u l=1u   $ 1/1 um: mirror load
xmag lowamp outa vss vss sg13_lv_nmos w=1u l=0.5u   $ 1 um: gain stage to full logic swing
xmagl lowamp pb vdd vdd sg13_lv_pmos w=2u l=1u   $ 2/1 um: 3.5 uA load

* compare vddvco with vth, released near 0.85 V
xrs1 vddvco vsen vss rhigh w=0.5u l=50u b=0   $ 160 kohm: 0.71 of vddvco with the lower leg
xrs2 vsen vss vss rhigh w=0.5u l=120u b=0   $ 390 kohm: 1.7 uA from vddvco
xmbt sb nb vss vss sg13_lv_nmos w=2u l=1u   $ 2/1 um: 7 uA tail
xmb1 db1 vsen sb vss sg13_lv_nmos w=4u l=0.5u   $ 4 um: NMOS pair for inputs near 0.6 V
xmb2 outb vth sb vss sg13_lv_nmos w=4u l=0.5u   $ 4 um: matches the other input
xmb3 db1 db1 vdd vdd sg13_lv_pmos w=2u l=1u   $ 2/1 um: mirror load
xmb4 outb db1 vdd vdd sg13_lv_pmos w=2u l=1u   $ 2/1 um: mirror load
xmbi lowsup outb vdd vdd sg13_lv_pmos w=1u l=0.13u   $ 1 um: inverter to full logic swing
xmbin lowsup outb vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum: inverter pull-down

* amp_ok only with amplitude and supply both good
xmn1 amp_ok lowamp vss vss sg13_lv_nmos w=1u l=0.13u   $ 1 um: NOR pull-down
xmn2 amp_ok lowsup vss vss sg13_lv_nmos w=1u l=0.13u   $ 1 um: NOR pull-down
xmp1 nor lowamp vdd vdd sg13_lv_pmos w=2u l=0.13u   $ 2 um: series pull-up, twice the NMOS
xmp2 amp_ok lowsup nor vdd sg13_lv_pmos w=2u l=0.13u   $ 2 um: series pull-up, twice the NMOS
.ends peakdet
