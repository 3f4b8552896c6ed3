* vco supply regulator
.subckt ldo vdd vss vref en vddvco ldo_ok

* invert enable
xmenp en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic inverter, drives gates only
xmenn en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic inverter, drives gates only

* filter vref
* The 1 Mohm filter would take 70 us to settle, so it is bypassed until ldo_ok rises. After that it holds the bandgap noise of vref (about 0.3 uV/rtHz at 1 MHz) 40 dB down.
xmrs vref en vref_switched vss sg13_lv_nmos w=8u l=0.13u ng=1 $ series switch, no vref current while disabled
xmrd vref_f en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ discharges the filter while disabled
xrf vref_switched vref_f vss rhigh w=0.5u l=368u b=0 $ 1 Mohm: corner 11 kHz with 15 pF
xmrb vref_switched compare_out_n bypass vss sg13_lv_nmos w=2u l=0.13u ng=1 $ start-up bypass switch
xrbp bypass vref_f vss rppd w=0.5u l=38u b=0 $ 20 kohm: 0.3 us with 15 pF, and a load that the vref buffer drives without ringing
xcf vref_f vss cap_cmim w=100u l=100u $ 15 pF

* bias from vref
xmbf bias_p vref_f bias_s vss sg13_lv_nmos w=4u l=1u ng=1 $ follower, 8 uA set by the source resistor
xrb bias_s bias_r vss rppd w=0.5u l=48u b=0 $ 25 kohm: 8 uA at typical
xmbe bias_r en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 $ switch, 0.3 kohm in series with 25 kohm
xmbq bias_p bias_p vdd vdd sg13_lv_pmos w=8u l=2u ng=1 $ wide so the follower keeps 0.3 V at 1.12 V supply
xmbd bias_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ switch, gate line only
xmbn bias_n bias_p vdd vdd sg13_lv_pmos w=8u l=2u ng=1 $ 1:1 copy of the bias
xmb bias_n bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 $ reference for the tails, 8 uA
xmbz bias_n en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch, gate line only
xcbp bias_p vdd cap_cmim w=36u l=36u $ 1.9 pF keeps bias noise off the fold and bleed currents
xcbn bias_n vss cap_cmim w=36u l=36u $ 1.9 pF keeps bias noise off the tails

* amplify the error, folded cascode
xm1 fold_a vref_f tail vss sg13_lv_nmos w=40u l=2u ng=4 $ 16 uA, large area for low flicker noise
xm2 fold_b feedback tail vss sg13_lv_nmos w=40u l=2u ng=4 $ 16 uA, large area for low flicker noise
xmt tail bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 m=4 $ four units: 32 uA tail
xf1 fold_a bias_p vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=3 $ three units: 24 uA, 8 uA left for the cascode
xf2 fold_b bias_p vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=3 $ three units: 24 uA, 8 uA left for the cascode
xpc1 mirror cascode_p fold_a fold_a sg13_lv_pmos w=8u l=0.5u ng=1 $ cascode, own well removes body effect
xpc2 stage1 cascode_p fold_b fold_b sg13_lv_pmos w=8u l=0.5u ng=1 $ cascode, own well removes body effect
xn3 mirror mirror vss vss sg13_lv_nmos w=4u l=8u ng=1 $ long for output resistance and low flicker noise
xn4 stage1 mirror vss vss sg13_lv_nmos w=4u l=8u ng=1 $ long for output resistance and low flicker noise
xmvc cascode_p bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 $ 8 uA through the cascode bias resistor
xrcp vdd cascode_p vss rppd w=0.5u l=168u b=0 $ 87 kohm: cascode gate 0.7 V below the supply

* drive the pass device
* xm6 is the mirror reference of the pass device. xm7 holds its drain near vddvco, so both see the same drain voltage and supply ripple on their drains cancels in the mirror ratio.
xmbl gate bias_p vdd vdd sg13_lv_pmos w=8u l=2u ng=1 m=2 $ 16 uA bleed keeps stage 2 conducting at 0.5 mA load
xm5 gate stage1 vss vss sg13_lv_nmos w=6u l=2u ng=1 $ 25 to 110 uA over the load range, long for low noise
xm6 replica gate vdd vdd sg13_lv_pmos w=12.5u l=0.13u ng=2 $ 1/40 of the pass device
xm7 gate replica_bias replica replica sg13_lv_pmos w=40u l=0.13u ng=2 $ holds the replica drain near vddvco
xm8 replica_sense replica_sense vddvco vddvco sg13_lv_pmos w=2u l=0.13u ng=1 $ sized so the replica drain sits at vddvco
xmq replica_sense bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 $ 8 uA from vddvco
xrq replica_sense replica_bias vss rppd w=0.5u l=400u b=0 $ 208 kohm: with 2.4 pF, tracks vddvco only below 0.3 MHz
xcq replica_bias vss cap_cmim w=40u l=40u $ 2.4 pF
xmp vddvco gate vdd vdd sg13_lv_pmos w=500u l=0.13u ng=100 $ carries 3.5 mA with 76 mV across it at the slow corner
xmgd gate en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ switch, turns the pass device off
xmxd stage1 en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch, gate line only

* compensate the loop
xrc stage1 stage1_zero vss rppd w=1u l=10u b=0 $ 2.6 kohm: zero near 4 MHz
xcx stage1_zero vss cap_cmim w=100u l=100u $ 15 pF dominant pole

* feed back through the divider
xcfb vddvco feedback cap_cmim w=63u l=63u $ 6 pF shunts the divider noise above 0.8 MHz
xr1 vddvco ok_tap vss rppd w=0.5u l=53.7u b=0 $ divider top, 10 uA string
xr2 ok_tap feedback vss rppd w=0.5u l=13.6u b=0 $ sets the 0.85 V ldo_ok threshold
xr3 feedback vss vss rppd w=0.5u l=115.4u b=0 $ 0.6/0.95 of the string

* decouple the oscillator supply
xco vddvco vss cap_cmim w=129u l=129u m=4 $ 100 pF holds the 12 GHz supply current of the oscillator

* compare the divided output with vref
xrok ok_tap ok_filtered vss rhigh w=0.5u l=184u b=0 $ 0.5 Mohm: with 0.4 pF, hides the feedforward step that the 6 pF divider capacitor puts on ok_tap during start-up, and does not load the divider
xcok ok_filtered vss cap_cmim w=16u l=16u $ 0.4 pF
xmc1 compare_mirror ok_filtered compare_tail vss sg13_lv_nmos w=4u l=1u ng=1 $ slow comparator, offset under 5 mV
xmc2 compare_out vref_f compare_tail vss sg13_lv_nmos w=4u l=1u ng=1 $ slow comparator, offset under 5 mV
xmc3 compare_mirror compare_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ mirror load
xmc4 compare_out compare_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ mirror load
xmct compare_tail bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 m=2 $ two units: 16 uA tail
xmcw compare_out vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 $ under 1 uA: holds ldo_ok low while unbiased, 5 mV offset

* shift to logic levels and gate with enable
xmi1p compare_out_n compare_out vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ long, so the slow comparator edge draws little
xmi1n compare_out_n compare_out vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ long, so the slow comparator edge draws little
xmo1p ok_mid compare_out_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ NOR pull-up, series pair
xmo2p ldo_ok en_n ok_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ NOR pull-up, series pair
xmo1n ldo_ok compare_out_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ NOR pull-down
xmo2n ldo_ok en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ NOR pull-down, low while disabled
.ends
