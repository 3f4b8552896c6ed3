* vco supply regulator
.subckt ldo vdd vss vref en vddvco ldo_ok

* invert enable
xmenp en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic inverter, drives gates only
xmenn en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic inverter, drives gates only

* filter vref
* The filter is bypassed until the start-up timer runs out, so that vref_f follows vref while the bias block settles. It then holds the
* bandgap noise and the supply ripple of vref 44 dB down at 1 MHz.
xrf vref vref_f vss rhigh w=0.5u l=1472u b=0 $ 4 Mohm: corner 6 kHz with 6.6 pF
xcf vref_f vss cap_cmim w=66.5u l=66.5u $ 6.6 pF: keeps gate coupling from the supply near -50 dB on vref_f
xmbn1 vref ready_n vref_f vss sg13_lv_nmos w=2u l=0.13u ng=1 $ bypass, NMOS half, 2 um: vref_f follows vref within 0.2 us at ss and -20 C
xmbp1 vref ready vref_f vref sg13_lv_pmos w=2u l=0.13u ng=1 $ bypass, PMOS half, for the slow corner; well on vref, since a well on vdd couples ripple into vref_f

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
xm1 fold_a vref_f tail vss sg13_lv_nmos w=20u l=1u ng=2 $ 16 uA, small, so that little supply ripple couples into vref_f
xm2 fold_b feedback tail vss sg13_lv_nmos w=20u l=1u ng=2 $ matches xm1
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
xm5 gate stage1 vss vss sg13_lv_nmos w=24u l=2u ng=4 $ about 110 uA at 3.9 mA; wide, so stage1 sits near 0.47 V and keeps xpc2 saturated
xm6 replica gate vdd vdd sg13_lv_pmos w=37.5u l=0.13u ng=6 $ 1/40 of the pass device
xm7 gate replica_bias replica replica sg13_lv_pmos w=40u l=0.13u ng=2 $ holds the replica drain near vddvco
xm8 replica_sense replica_sense vddvco vddvco sg13_lv_pmos w=2.4u l=0.13u ng=1 $ 2.4 um: nulls the mirror's supply error at 1 MHz; 10 % either way costs 3 to 10 dB
xmq replica_sense stage1 vss vss sg13_lv_nmos w=3u l=2u ng=1 $ 1/8 of xm5, so xm8 carries a share of the replica current and the replica drain tracks vddvco at every load
xrq replica_sense replica_bias vss rppd w=0.5u l=400u b=0 $ 208 kohm: with 2.4 pF, tracks vddvco only below 0.3 MHz
xcq replica_bias vss cap_cmim w=40u l=40u $ 2.4 pF
xmqb replica_sense ready_n replica_bias vss sg13_lv_nmos w=2u l=0.13u ng=1 $ bypasses the 208 kohm until ready, so the mirror ratio does not lag vddvco at start-up
xmp vddvco gate vdd vdd sg13_lv_pmos w=1500u l=0.13u ng=300 $ 1500 um: 17 mV dropout at 3.8 mA at the slow corner, near saturation with 140 mV across it
xmgd gate en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ switch, turns the pass device off
xmxd stage1 en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch, gate line only

* compensate the loop
xrc stage1 stage1_zero vss rppd w=1u l=10u b=0 $ 2.6 kohm: zero near 24 MHz
xcx stage1_zero vss cap_cmim w=41.5u l=41.5u $ 2.6 pF dominant pole: the main loop settles the start-up ramp alone, and 7.3 pF left vddvco 1.5 to 1.7 mV off at ldo_ok at slow, 3.7 pF 1.0 mV at ff, 1.14 V and 105 C

* feed back through the divider
xcfb vddvco feedback cap_cmim w=31.5u l=31.5u $ 1.5 pF: phase lead; 6 pF held vddvco low for 1 us at start-up
xr1 vddvco ok_tap vss rppd w=0.5u l=68.2u b=0 $ divider top, 10 uA string
xr2 ok_tap feedback vss rppd w=0.5u l=8.7u b=0 $ sets the 0.93 V ldo_ok threshold
xr3 feedback vss vss rppd w=0.5u l=115.4u b=0 $ 0.6 of the string for 1.0 V

* decouple the oscillator supply
xco vddvco vss cap_cmim w=129u l=129u m=4 $ 100 pF holds the 12 GHz supply current of the oscillator
xcm vss vddvco vss vss sg13_lv_nmos w=20u l=5u ng=2 m=240 $ 300 pF in 24000 um2 of gate, an eighth of the MIM area; 200 pF left 30 mV of start dip at ss and -20 C

* hold the oscillator's start step, fast loop
* xmf senses vddvco against a copy of its own gate level held on xcff, and its current change reaches the
* pass gate through two mirrors, so a dip raises the pass current within a few ns. Below about 10 kHz xmf
* tracks xmfr and the main loop alone sets vddvco.
xmfr fast_ref fast_ref vddvco vddvco sg13_lv_pmos w=24u l=0.5u ng=6 $ 16 uA reference, same fingers as xmf
xmfs fast_ref bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 m=2 $ two units: 16 uA
xrff fast_ref fast_gate vss rhigh w=0.5u l=1472u b=0 $ 4 Mohm: with 5 pF, holds xmf's gate above 8 kHz
xcff fast_gate vss cap_cmim w=58u l=58u $ 5 pF, to vss, so the sense device sees the whole dip
xmfb fast_ref ready_n fast_gate vss sg13_lv_nmos w=2u l=0.13u ng=1 $ bypasses the 4 Mohm until ready, so the held level follows the start-up ramp
xmf fast_sense fast_gate vddvco vddvco sg13_lv_pmos w=192u l=0.5u ng=48 $ 8:1, 128 uA: 2 mS, times 40 at the pass device
xmfn fast_sense fast_sense vss vss sg13_lv_nmos w=64u l=0.5u ng=16 $ wide, so xmfm keeps saturation under the cascode
xmfm fast_cascode fast_sense vss vss sg13_lv_nmos w=64u l=0.5u ng=16 $ 1:1
xmfc fast_mirror cascode_n fast_cascode vss sg13_lv_nmos w=64u l=0.5u ng=16 $ cascode: fast_mirror follows vdd, and without it the rejection at 1 MHz falls from 48 to 44 dB at slow
xmfp fast_mirror fast_mirror vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ diode on vdd, so xmfo's current ignores supply ripple
xmfo gate fast_mirror vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 $ 1:1 into the pass gate

* sink the fast loop's standing current
* xmk takes xmfo's 128 uA off the pass gate, so xm5 and with it xmq carry what they did without the fast
* loop. Carried by xm5, the extra current moved the rejection null and left 33 to 41 dB at 1 MHz at slow.
xmkr fast_sink_ref fast_ref vddvco vddvco sg13_lv_pmos w=24u l=0.5u ng=6 $ 16 uA copy of the reference
xmkd fast_sink_ref fast_sink_ref vss vss sg13_lv_nmos w=8u l=0.5u ng=2 $ diode
xmk fast_sink fast_sink_ref vss vss sg13_lv_nmos w=64u l=0.5u ng=16 $ 8:1
xmkc gate cascode_n fast_sink vss sg13_lv_nmos w=64u l=0.5u ng=16 $ cascode, the pass gate follows vdd

* bias both cascodes
xmcs cascode_n bias_p vdd vdd sg13_lv_pmos w=8u l=2u ng=1 $ 8 uA
xmcb cascode_n cascode_n vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ eight times the cascodes' current density: about 0.2 V under them
xcca cascode_n vss cap_cmim w=26u l=26u $ 1 pF

* compare the divided output with vref
xmc1 compare_mirror ok_tap compare_tail vss sg13_lv_nmos w=4u l=1u ng=1 $ slow comparator, offset under 5 mV
xmc2 compare_out vref compare_tail vss sg13_lv_nmos w=4u l=1u ng=1 $ slow comparator, offset under 5 mV
xmc3 compare_mirror compare_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ mirror load
xmc4 compare_out compare_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ mirror load
xmct compare_tail bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 m=2 $ two units: 16 uA tail
xmcw compare_out vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 $ under 1 uA: holds ldo_ok low while unbiased, 5 mV offset

* time the start-up from vddvco
xrt vddvco timer vss rppd w=0.5u l=577u b=0 $ 300 kohm: with 2 pF, ready 0.55 us after vddvco is up; rppd, since rhigh runs 10 % slow when cold
xct timer vss cap_cmim w=36.5u l=36.5u $ 2 pF
xmtd timer en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears the timer while disabled

* compare the timer with vref
* vref is a fixed fraction (0.6) of the final vddvco, so the delay is 0.92 RC whatever the supply and the output level.
xmt1 timer_mirror timer timer_tail vss sg13_lv_nmos w=4u l=1u ng=1 $ as the level comparator
xmt2 timer_out vref timer_tail vss sg13_lv_nmos w=4u l=1u ng=1 $ as the level comparator
xmt3 timer_mirror timer_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ mirror load
xmt4 timer_out timer_mirror vdd vdd sg13_lv_pmos w=4u l=1u ng=1 $ mirror load
xmtt timer_tail bias_n vss vss sg13_lv_nmos w=2u l=2u ng=1 $ 8 uA tail
xmtw timer_out vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 $ under 1 uA: holds ready low while unbiased

* shift to logic levels and gate with enable
xmi1p compare_out_n compare_out vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ long, so the slow comparator edge draws little
xmi1n compare_out_n compare_out vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ long, so the slow comparator edge draws little
xmi2p ready_n timer_out vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ long, so the slow comparator edge draws little
xmi2n ready_n timer_out vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ long, so the slow comparator edge draws little
xmi3p ready ready_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic inverter, drives the bypass
xmi3n ready ready_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic inverter, drives the bypass
xmo1p ok_mid compare_out_n vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ NOR pull-up, series of three
xmo2p ok_high ready_n ok_mid vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ NOR pull-up, series of three
xmo3p ldo_ok en_n ok_high vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ NOR pull-up, series of three
xmo1n ldo_ok compare_out_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ NOR pull-down
xmo2n ldo_ok ready_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ NOR pull-down
xmo3n ldo_ok en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ NOR pull-down, low while disabled
.ends
