* outgate, glitch-free clock gate
.subckt outgate vdd vss ckp ckn en clk_out_p clk_out_n ib

* bias the coupled clock inputs
xrbt vdd cbias vss rppd w=0.5u l=6u b=0   $ 3.3 kohm: with the lower leg sets 1.05 V
xrbb cbias vss vss rppd w=0.5u l=44u b=0   $ 23 kohm: 45 uA of divider current
xcb cbias vss cap_cmim w=10u l=10u   $ 157 fF: holds the bias against the clock's common-mode ripple

* couple the clock to the AND gate
xccp ckp cp cap_cmim w=18u l=18u   $ 500 fF: passes 0.9 of the clock onto the 30 um clock pair
xccn ckn cn cap_cmim w=18u l=18u   $ 500 fF: matches the other side
xrcp cp cbias vss rppd w=0.5u l=20u b=0   $ 10.5 kohm: input corner near 30 MHz
xrcn cn cbias vss rppd w=0.5u l=20u b=0   $ 10.5 kohm: matches the other side

* Square the latch clock in a local buffer. The buffer's clock is near-sinusoidal and
* only 0.3 V, and with it the latches stayed partly transparent while holding.
xcbp ckp bip cap_cmim w=10u l=10u   $ 157 fF: passes 0.8 of the clock onto the buffer pair
xcbn ckn bin cap_cmim w=10u l=10u   $ 157 fF: matches the other side
xrbp bip cbias vss rppd w=0.5u l=20u b=0   $ 10.5 kohm: input corner near 80 MHz
xrbn bin cbias vss rppd w=0.5u l=20u b=0   $ 10.5 kohm: matches the other side
xb1 lcn bip tb vss sg13_lv_nmos w=24u l=0.13u ng=1   $ 24 um: switches 1.9 mA fully on a 0.5 V clock
xb2 lcp bin tb vss sg13_lv_nmos w=24u l=0.13u ng=1   $ 24 um: matches the other side
xrb1 vdd lcp vss rppd w=2.5u l=2.9u b=0   $ 320 ohm: 0.6 V swing at 1.9 mA; a 0.45 V swing left the latches partly transparent
xrb2 vdd lcn vss rppd w=2.5u l=2.9u b=0   $ 320 ohm: matches the other load
xtb tb nsmall vss vss sg13_lv_nmos w=16u l=0.5u ng=4 m=19   $ 19 units of W/L 32: 1.9 mA, 0.2 V Vdsat at slow under a 0.37 V tail node

* make the complement of en
xnen enb en vss vss sg13_lv_nmos w=1u l=0.13u   $ 1 um: en is slow, so a minimum inverter serves
xpen enb en vdd vdd sg13_lv_pmos w=2u l=0.13u   $ 2 um: balances the NMOS

* master latch, transparent while ckp is low
xm1c sm1 lcn tm1 vss sg13_lv_nmos w=20u l=0.13u ng=4   $ 20 um: switches 0.8 mA with its source 0.2 V up at slow
xm1cb hm1 lcp tm1 vss sg13_lv_nmos w=20u l=0.13u ng=4   $ matches the clock switch above
xm1d mqb en sm1 vss sg13_lv_nmos w=3u l=0.13u   $ 3 um: rail-to-rail data needs little width
xm1db mq enb sm1 vss sg13_lv_nmos w=3u l=0.13u   $ 3 um: matches the other data device
xm1h mqb mq hm1 vss sg13_lv_nmos w=8u l=0.13u   $ 8 um: loop gain near 3 for quick resolution of a late en
xm1hb mq mqb hm1 vss sg13_lv_nmos w=8u l=0.13u   $ 8 um: matches the other hold device
xr1p vdd mq vss rppd w=1.5u l=3.7u b=0   $ 690 ohm: 0.55 V swing with half the time constant of a 0.4 mA latch
xr1n vdd mqb vss rppd w=1.5u l=3.7u b=0   $ 690 ohm: matches the other load
xt1 tm1 nwide vss vss sg13_lv_nmos w=72u l=0.35u ng=8 m=8   $ 8 units: 0.8 mA, needed to resolve a late en within a half period at the slow corner

* slave latch, transparent while ckp is high
xm2c sm2 lcp tm2 vss sg13_lv_nmos w=20u l=0.13u ng=4   $ 20 um: switches 0.8 mA with its source 0.2 V up at slow
xm2cb hm2 lcn tm2 vss sg13_lv_nmos w=20u l=0.13u ng=4   $ matches the clock switch above
xm2d sqb mq sm2 vss sg13_lv_nmos w=4u l=0.13u   $ 4 um: small load on the master's output
xm2db sq mqb sm2 vss sg13_lv_nmos w=4u l=0.13u   $ 4 um: matches the other data device
xm2h sqb sq hm2 vss sg13_lv_nmos w=8u l=0.13u   $ 8 um: loop gain near 3, as in the master
xm2hb sq sqb hm2 vss sg13_lv_nmos w=8u l=0.13u   $ 8 um: matches the other hold device
xr2p vdd sq vss rppd w=1.5u l=3.7u b=0   $ 690 ohm: 0.55 V swing with half the time constant of a 0.4 mA latch
xr2n vdd sqb vss rppd w=1.5u l=3.7u b=0   $ 690 ohm: matches the other load
xt2 tm2 nwide vss vss sg13_lv_nmos w=72u l=0.35u ng=8 m=8   $ 8 units: 0.8 mA, as in the master

* gate latch, transparent while ckp is low
xm3c sm3 lcn tm3 vss sg13_lv_nmos w=20u l=0.13u ng=4   $ 20 um: switches 1.2 mA with its source 0.2 V up at slow
xm3cb hm3 lcp tm3 vss sg13_lv_nmos w=20u l=0.13u ng=4   $ matches the clock switch above
xm3d gqb sq sm3 vss sg13_lv_nmos w=10u l=0.13u   $ 10 um: steers 1.2 mA on the slave's swing
xm3db gq sqb sm3 vss sg13_lv_nmos w=10u l=0.13u   $ 10 um: matches the other data device
xm3h gqb gq hm3 vss sg13_lv_nmos w=6u l=0.13u   $ 6 um: weaker than the data pair, so gq follows sq soon after ckp falls
xm3hb gq gqb hm3 vss sg13_lv_nmos w=6u l=0.13u   $ 6 um: matches the other hold device
xr3p vdd gq vss rppd w=2.4u l=3.7u b=0   $ 430 ohm: 0.5 V swing turns the idle AND device off
xr3n vdd gqb vss rppd w=2.4u l=3.7u b=0   $ 430 ohm: matches the other load
xt3 tm3 nwide vss vss sg13_lv_nmos w=72u l=0.35u ng=8 m=12   $ 12 units: 1.2 mA settles 40 fF of AND gates within the low phase

* Steer the AND gate's current by the gate latch at the bottom and by the clock on top.
* With gq changing only while ckp is low, the current stays on clk_out_p through the
* change, and the clock pair sees a steady source node, so its duty cycle is kept.
xmag xa gq ta vss sg13_lv_nmos w=20u l=0.13u ng=8   $ 20 um: steers 2.4 mA on a 0.5 V swing
xmagb clk_out_p gqb ta vss sg13_lv_nmos w=20u l=0.13u ng=8   $ 20 um: matches the other gate device
xmac clk_out_n cp xa vss sg13_lv_nmos w=30u l=0.13u ng=10   $ 30 um: switches 2.4 mA fully on a 0.5 V clock
xmacb clk_out_p cn xa vss sg13_lv_nmos w=30u l=0.13u ng=10   $ 30 um: matches the clock switch above
xrop vdd clk_out_p vss rppd w=6u l=4u b=0   $ 190 ohm: 0.45 V swing at 2.4 mA into 100 fF
xron vdd clk_out_n vss rppd w=6u l=4u b=0   $ 190 ohm: matches the other load
xta ta nwide vss vss sg13_lv_nmos w=72u l=0.35u ng=8 m=24   $ 24 units: 2.4 mA

* Keep 0.4 mA in the clock pair while the gate is off. Without it the first pulse after
* enable came out 10 ps short, while xa discharged from its idle level.
xtk xa nsmall vss vss sg13_lv_nmos w=16u l=0.5u ng=4 m=4   $ 4 units: 36 mV of idle ripple, far from a crossing

* Copy the ib line into two local diodes. The bias block's W/L 4 units need 0.38 V at slow,
* more than any tail node here. The latch and AND tails take W/L 206 units (0.15 V), the
* clock buffer and keeper, whose nodes sit higher, W/L 32 units that keep xa's load small.
xmin pd ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1   $ copy of the bias block's reference diode: 100 uA
xmpd pd pd vdd vdd sg13_lv_pmos w=64u l=1u ng=8   $ 64 um: PMOS diode, 1:1 mirror
xmpw nwide pd vdd vdd sg13_lv_pmos w=64u l=1u ng=8   $ matches the diode, feeds the wide unit diode
xmps nsmall pd vdd vdd sg13_lv_pmos w=64u l=1u ng=8   $ matches the diode, feeds the small unit diode
xmnw nwide nwide vss vss sg13_lv_nmos w=72u l=0.35u ng=8   $ one W/L 206 unit as a diode
xmns nsmall nsmall vss vss sg13_lv_nmos w=16u l=0.5u ng=4   $ one W/L 32 unit as a diode
xcw nwide vss cap_cmim w=20u l=20u   $ 0.6 pF holds the tail gates against kickback
xcs nsmall vss cap_cmim w=10u l=10u   $ 157 fF holds the tail gates against kickback

* estimated wire loads
cwop clk_out_p vss 10f   $ estimated wire load: route to the PHY
cwon clk_out_n vss 10f   $ estimated wire load: route to the PHY
.ends outgate
