* lc vco core
.subckt vco_core vddvco vss outp outn lp ln vctrl vvar vbn band0 band1 band2 band3 tail0 tail1 tail2

* cross-coupled pairs
* Both pairs are AC-coupled, so that each takes its own gate bias: on 0.97 V a DC-coupled stack
* leaves about 33 mV above the two thresholds at ss and -20 C.
xmn1 lp ngate1 tail vss sg13_lv_nmos w=64u l=0.25u ng=64   $ 64 um in 1 um fingers, as the replica in the bias block
xmn2 ln ngate2 tail vss sg13_lv_nmos w=64u l=0.25u ng=64   $ matches the other side
xmp1 lp pgate1 vddvco vddvco sg13_lv_pmos w=128u l=0.25u ng=64   $ 128 um: about the NMOS transconductance at the same current
xmp2 ln pgate2 vddvco vddvco sg13_lv_pmos w=128u l=0.25u ng=64   $ matches the other side

* couple the gates across
xcn1 ln ngate1 cap_cmim w=26u l=26u   $ 1.0 pF: about six times the gate, so most of the swing reaches it
xcn2 lp ngate2 cap_cmim w=26u l=26u   $ matches the other side
xcp1 ln pgate1 cap_cmim w=30u l=30u   $ 1.35 pF: about six times the PMOS gate
xcp2 lp pgate2 cap_cmim w=30u l=30u   $ matches the other side
xrn1 ngate1 vbn vss rppd w=0.5u l=10u b=0   $ 5 kohm: its noise reaches the gate below the 30 MHz corner
xrn2 ngate2 vbn vss rppd w=0.5u l=10u b=0   $ matches the other side
xrp1 pgate1 vbp vss rppd w=0.5u l=10u b=0   $ 5 kohm: as the NMOS gates
xrp2 pgate2 vbp vss rppd w=0.5u l=10u b=0   $ matches the other side

* hold the tank common mode
* The loop drives the PMOS gates so that the sensed level, lifted by a small current in the sense
* resistors, equals vbn. The tank then sits near 0.5 V whatever vddvco does.
xrcm1 lp cm vss rppd w=0.5u l=80u b=0   $ 42 kohm: senses the tank, 1 % of its loss
xrcm2 ln cm vss rppd w=0.5u l=80u b=0   $ matches the other side
xccm cm vss cap_cmim w=8u l=8u   $ 97 fF: filters the second harmonic
xma1 da cm ct vss sg13_lv_nmos w=8u l=0.5u ng=2   $ 8 um: pair in moderate inversion
xma2 vbp vbn ct vss sg13_lv_nmos w=8u l=0.5u ng=2   $ matches the other input
xma3 da da vddvco vddvco sg13_lv_pmos w=16u l=0.5u ng=4   $ 16 um: low source-gate voltage keeps the pair in saturation at ss and -20 C
xma4 vbp da vddvco vddvco sg13_lv_pmos w=16u l=0.5u ng=4   $ matches the diode
xmsh cm da vddvco vddvco sg13_lv_pmos w=3u l=0.5u   $ 3 um: about 5 uA, lifts the sensed level about 0.1 V
xmat ct vbn vss vss sg13_lv_nmos w=0.5u l=0.5u   $ 0.5 um: a small tail keeps the loop slower than the tank common mode, which settles in about 10 ns
xcomp vbp vddvco cap_cmim w=36u l=36u   $ 1.9 pF: dominant pole of the loop, to vddvco so the PMOS gates follow it fast

* tail resistors, code 0 near 3.1 mA
* Code 0 carries most of the current, because the swing is voltage-limited and every code the trim
* can pick must start at ss and 105 C on 0.97 V. The codes add about 55 uA each.
xrt tail vss vss rppd w=13u l=1u b=0   $ 20 ohm: code 0
xrt0 tail st0 vss rppd w=0.7u l=1u b=0   $ 370 ohm: one step
xrt1 tail st1 vss rppd w=1.4u l=1u b=0   $ 185 ohm: two steps
xrt2 tail st2 vss rppd w=2.8u l=1u b=0   $ 93 ohm: four steps
xst0 st0 tail0 vss vss sg13_lv_nmos w=20u l=0.13u ng=10   $ 20 um: on-resistance under a fifth of its leg
xst1 st1 tail1 vss vss sg13_lv_nmos w=40u l=0.13u ng=20   $ 40 um: scaled with its leg
xst2 st2 tail2 vss vss sg13_lv_nmos w=80u l=0.13u ng=40   $ 80 um: scaled with its leg
xct tail vss cap_cmim w=30u l=30u   $ 1.35 pF: grounds the tail at the second harmonic

* Each slice sits across the tank, gate coupled from one side and channel from the other, so it sees
* the full differential swing. Slices 0 take their gate bias from vvar, made on VDD. The other six
* take it from a divider on vddvco, so that they pull the frequency down as vddvco rises, against the
* core's own rise of about +300 MHz/V. The channel resistors set the tuning path's pole near 90 MHz,
* so keep them at 10 kohm or less.
* varactor slices, gate on the positive side
xccp0 lp gp0 cap_cmim w=11u l=11u   $ 183 fF: eight times the varactor, 0.85 of the swing reaches it
xrbp0 gp0 vvar vss rppd w=0.5u l=150u b=0   $ 77 kohm: gate bias, little tank loss
xmvp0 sdp0 gp0 sdp0 vss sg13_lv_nmos w=4.3u l=0.3u ng=6 rfmode=1   $ 4.3 um: eight slices give about 420 MHz/V near 6 GHz
xcsp0 ln sdp0 cap_cmim w=11u l=11u   $ 183 fF: as the gate coupling
xrsp0 sdp0 vctrl vss rppd w=0.5u l=15u b=0   $ 7.8 kohm: with the node's capacitance, the tuning pole near 70 MHz
xccp1 lp gp1 cap_cmim w=11u l=11u   $ 183 fF: as slice p0
xrbp1 gp1 vpush vss rppd w=0.5u l=150u b=0   $ 77 kohm: as slice p0
xmvp1 sdp1 gp1 sdp1 vss sg13_lv_nmos w=4.3u l=0.3u ng=6 rfmode=1   $ as slice p0
xcsp1 ln sdp1 cap_cmim w=11u l=11u   $ 183 fF: as slice p0
xrsp1 sdp1 vctrl vss rppd w=0.5u l=15u b=0   $ 7.8 kohm: as slice p0
xccp2 lp gp2 cap_cmim w=11u l=11u   $ 183 fF: as slice p0
xrbp2 gp2 vpush vss rppd w=0.5u l=150u b=0   $ 77 kohm: as slice p0
xmvp2 sdp2 gp2 sdp2 vss sg13_lv_nmos w=4.3u l=0.3u ng=6 rfmode=1   $ as slice p0
xcsp2 ln sdp2 cap_cmim w=11u l=11u   $ 183 fF: as slice p0
xrsp2 sdp2 vctrl vss rppd w=0.5u l=15u b=0   $ 7.8 kohm: as slice p0
xccp3 lp gp3 cap_cmim w=11u l=11u   $ 183 fF: as slice p0
xrbp3 gp3 vpush vss rppd w=0.5u l=150u b=0   $ 77 kohm: as slice p0
xmvp3 sdp3 gp3 sdp3 vss sg13_lv_nmos w=4.3u l=0.3u ng=6 rfmode=1   $ as slice p0
xcsp3 ln sdp3 cap_cmim w=11u l=11u   $ 183 fF: as slice p0
xrsp3 sdp3 vctrl vss rppd w=0.5u l=15u b=0   $ 7.8 kohm: as slice p0

* varactor slices, gate on the negative side
xccn0 ln gn0 cap_cmim w=11u l=11u   $ 183 fF: as slice p0
xrbn0 gn0 vvar vss rppd w=0.5u l=150u b=0   $ 77 kohm: as slice p0
xmvn0 sdn0 gn0 sdn0 vss sg13_lv_nmos w=4.3u l=0.3u ng=6 rfmode=1   $ as slice p0
xcsn0 lp sdn0 cap_cmim w=11u l=11u   $ 183 fF: as slice p0
xrsn0 sdn0 vctrl vss rppd w=0.5u l=15u b=0   $ 7.8 kohm: as slice p0
xccn1 ln gn1 cap_cmim w=11u l=11u   $ 183 fF: as slice p0
xrbn1 gn1 vpush vss rppd w=0.5u l=150u b=0   $ 77 kohm: as slice p0
xmvn1 sdn1 gn1 sdn1 vss sg13_lv_nmos w=4.3u l=0.3u ng=6 rfmode=1   $ as slice p0
xcsn1 lp sdn1 cap_cmim w=11u l=11u   $ 183 fF: as slice p0
xrsn1 sdn1 vctrl vss rppd w=0.5u l=15u b=0   $ 7.8 kohm: as slice p0
xccn2 ln gn2 cap_cmim w=11u l=11u   $ 183 fF: as slice p0
xrbn2 gn2 vpush vss rppd w=0.5u l=150u b=0   $ 77 kohm: as slice p0
xmvn2 sdn2 gn2 sdn2 vss sg13_lv_nmos w=4.3u l=0.3u ng=6 rfmode=1   $ as slice p0
xcsn2 lp sdn2 cap_cmim w=11u l=11u   $ 183 fF: as slice p0
xrsn2 sdn2 vctrl vss rppd w=0.5u l=15u b=0   $ 7.8 kohm: as slice p0
xccn3 ln gn3 cap_cmim w=11u l=11u   $ 183 fF: as slice p0
xrbn3 gn3 vpush vss rppd w=0.5u l=150u b=0   $ 77 kohm: as slice p0
xmvn3 sdn3 gn3 sdn3 vss sg13_lv_nmos w=4.3u l=0.3u ng=6 rfmode=1   $ as slice p0
xcsn3 lp sdn3 cap_cmim w=11u l=11u   $ 183 fF: as slice p0
xrsn3 sdn3 vctrl vss rppd w=0.5u l=15u b=0   $ 7.8 kohm: as slice p0

* Each plate of an open switch is held by a divider from its band line near 0.7 V, so the swing on
* it stays within the device rating and its junction never conducts. A closed switch has both plates
* at ground and its gate at vddvco.
* capacitor bank bit 0
xcb0p lp bp0 cap_cmim w=4.4u l=4.4u   $ 29 fF: about 45 MHz a step near 6 GHz
xcb0n ln bn0 cap_cmim w=4.4u l=4.4u   $ matches the other side
xsw0 bp0 on0 bn0 vss sg13_lv_nmos w=12u l=0.13u ng=6   $ 12 um: 0.4 um per fF of bank capacitance, as every bit
xpu0p bp0 band0 vss rppd w=0.5u l=75u b=0   $ 39 kohm: upper leg of the plate divider
xpu0n bn0 band0 vss rppd w=0.5u l=75u b=0   $ 39 kohm: upper leg of the plate divider
xpd0p bp0 vss vss rppd w=0.5u l=100u b=0   $ 52 kohm: lower leg, 0.69 V at a 1.2 V band line
xpd0n bn0 vss vss rppd w=0.5u l=100u b=0   $ 52 kohm: lower leg, 0.69 V at a 1.2 V band line
xio0p on0 band0 vddvco vddvco sg13_lv_pmos w=0.5u l=0.13u   $ minimum: static gate driver
xio0n on0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum: static gate driver

* capacitor bank bit 1
xcb1p lp bp1 cap_cmim w=8.8u l=4.4u   $ 58 fF: twice bit 0
xcb1n ln bn1 cap_cmim w=8.8u l=4.4u   $ matches the other side
xsw1 bp1 on1 bn1 vss sg13_lv_nmos w=24u l=0.13u ng=12   $ 24 um: twice bit 0
xpu1p bp1 band1 vss rppd w=0.5u l=75u b=0   $ 39 kohm: upper leg of the plate divider
xpu1n bn1 band1 vss rppd w=0.5u l=75u b=0   $ 39 kohm: upper leg of the plate divider
xpd1p bp1 vss vss rppd w=0.5u l=100u b=0   $ 52 kohm: lower leg, 0.69 V at a 1.2 V band line
xpd1n bn1 vss vss rppd w=0.5u l=100u b=0   $ 52 kohm: lower leg, 0.69 V at a 1.2 V band line
xio1p on1 band1 vddvco vddvco sg13_lv_pmos w=0.5u l=0.13u   $ minimum: static gate driver
xio1n on1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum: static gate driver

* capacitor bank bit 2
xcb2p lp bp2 cap_cmim w=8.8u l=8.8u   $ 116 fF: four times bit 0
xcb2n ln bn2 cap_cmim w=8.8u l=8.8u   $ matches the other side
xsw2 bp2 on2 bn2 vss sg13_lv_nmos w=48u l=0.13u ng=24   $ 48 um: four times bit 0
xpu2p bp2 band2 vss rppd w=0.5u l=75u b=0   $ 39 kohm: upper leg of the plate divider
xpu2n bn2 band2 vss rppd w=0.5u l=75u b=0   $ 39 kohm: upper leg of the plate divider
xpd2p bp2 vss vss rppd w=0.5u l=100u b=0   $ 52 kohm: lower leg, 0.69 V at a 1.2 V band line
xpd2n bn2 vss vss rppd w=0.5u l=100u b=0   $ 52 kohm: lower leg, 0.69 V at a 1.2 V band line
xio2p on2 band2 vddvco vddvco sg13_lv_pmos w=0.5u l=0.13u   $ minimum: static gate driver
xio2n on2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum: static gate driver

* capacitor bank bit 3
xcb3p lp bp3 cap_cmim w=17.6u l=8.8u   $ 232 fF: eight times bit 0
xcb3n ln bn3 cap_cmim w=17.6u l=8.8u   $ matches the other side
xsw3 bp3 on3 bn3 vss sg13_lv_nmos w=96u l=0.13u ng=48   $ 96 um: eight times bit 0
xpu3p bp3 band3 vss rppd w=0.5u l=75u b=0   $ 39 kohm: upper leg of the plate divider
xpu3n bn3 band3 vss rppd w=0.5u l=75u b=0   $ 39 kohm: upper leg of the plate divider
xpd3p bp3 vss vss rppd w=0.5u l=100u b=0   $ 52 kohm: lower leg, 0.69 V at a 1.2 V band line
xpd3n bn3 vss vss rppd w=0.5u l=100u b=0   $ 52 kohm: lower leg, 0.69 V at a 1.2 V band line
xio3p on3 band3 vddvco vddvco sg13_lv_pmos w=0.5u l=0.13u   $ minimum: static gate driver
xio3n on3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum: static gate driver

* varactor gate bias from vddvco
xrvd1 vddvco vpush vss rppd w=0.5u l=23u b=0   $ 12 kohm: with the lower leg, 0.88 of vddvco, the level of vvar
xrvd2 vpush vss vss rppd w=0.5u l=170u b=0   $ 88 kohm: 10 uA from vddvco

* route to the buffers and the detector
rwp lp outp 1   $ estimated wire load
rwn ln outn 1   $ estimated wire load
cwp outp vss 5f   $ estimated wire load
cwn outn vss 5f   $ estimated wire load
.ends vco_core
