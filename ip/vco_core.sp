* lc vco core
.subckt vco_core vddvco vss outp outn lp ln vctrl band0 band1 band2 band3 tail0 tail1 tail2

* cross-coupled pairs
xmn1 lp ln tail vss sg13_lv_nmos w=116u l=0.13u ng=58   $ 116 um: starts band 0 at vctrl 0.2 on the slow corner
xmn2 ln lp tail vss sg13_lv_nmos w=116u l=0.13u ng=58   $ 116 um: matches the other side
xmp1 lp ln vddvco vddvco sg13_lv_pmos w=162u l=0.13u ng=81   $ 162 um: 1.4 times the NMOS for a symmetric swing
xmp2 ln lp vddvco vddvco sg13_lv_pmos w=162u l=0.13u ng=81   $ 162 um: matches the other side

* tail resistors, code 4 near 2.2 mA
xrt tail vss vss rppd w=2.5u l=1u b=0   $ 130 ohm: 1.3 mA at code 0
xrt0 tail st0 vss rppd w=3u l=1u b=0   $ 110 ohm: one conductance step
xrt1 tail st1 vss rppd w=6u l=1u b=0   $ 55 ohm: two steps
xrt2 tail st2 vss rppd w=12u l=1u b=0   $ 28 ohm: four steps
xst0 st0 tail0 vss vss sg13_lv_nmos w=20u l=0.13u ng=10   $ 20 um: on-resistance under a fifth of its leg
xst1 st1 tail1 vss vss sg13_lv_nmos w=40u l=0.13u ng=20   $ 40 um: scaled with its leg
xst2 st2 tail2 vss vss sg13_lv_nmos w=80u l=0.13u ng=40   $ 80 um: scaled with its leg
xct tail vss cap_cmim w=30u l=30u   $ 1.35 pF: grounds the tail at the second harmonic

* varactor bias ladder
xrl1 vddvco tap1 vss rppd w=0.5u l=11u b=0   $ 5.8 kohm: tap at 0.86 V
xrl2 tap1 vss vss rppd w=0.5u l=107u b=0   $ 56 kohm: 15 uA of ladder current
xcl1 tap1 vss cap_cmim w=10u l=10u   $ 150 fF: holds the tap against tank feedthrough

* Each slice sits across the tank, gate coupled from one side and channel from the other, so it
* sees the full differential swing. The gate bias cannot exceed vddvco, and with the single-ended
* swing alone the gain fell off above vctrl 0.5 V.
* varactor slices, gate on the positive side
xccp0 lp gp0 cap_cmim w=13u l=13u   $ 254 fF: ten times the varactor, 0.9 of the swing reaches it
xrbp0 gp0 vddvco vss rppd w=0.5u l=150u b=0   $ 77 kohm: bias corner 8 MHz, little tank loss
xmvp0 sdp0 gp0 sdp0 vss sg13_lv_nmos w=5u l=0.3u ng=6 rfmode=1   $ 5 um: four slices give 420 MHz/V at 6 GHz, l=0.3u keeps Q near 8
xcsp0 ln sdp0 cap_cmim w=13u l=13u   $ 254 fF: as the gate coupling
xrsp0 sdp0 vctrl vss rppd w=0.5u l=150u b=0   $ 77 kohm: channel at vctrl with no DC load on it
xccp1 lp gp1 cap_cmim w=13u l=13u   $ 254 fF: as slice 0
xrbp1 gp1 vddvco vss rppd w=0.5u l=150u b=0   $ 77 kohm: as slice 0
xmvp1 sdp1 gp1 sdp1 vss sg13_lv_nmos w=5u l=0.3u ng=6 rfmode=1   $ 5 um: as slice 0
xcsp1 ln sdp1 cap_cmim w=13u l=13u   $ 254 fF: as the gate coupling
xrsp1 sdp1 vctrl vss rppd w=0.5u l=150u b=0   $ 77 kohm: channel at vctrl with no DC load on it
xccp2 lp gp2 cap_cmim w=13u l=13u   $ 254 fF: as slice 0
xrbp2 gp2 vddvco vss rppd w=0.5u l=150u b=0   $ 77 kohm: as slice 0
xmvp2 sdp2 gp2 sdp2 vss sg13_lv_nmos w=5u l=0.3u ng=6 rfmode=1   $ 5 um: as slice 0
xcsp2 ln sdp2 cap_cmim w=13u l=13u   $ 254 fF: as the gate coupling
xrsp2 sdp2 vctrl vss rppd w=0.5u l=150u b=0   $ 77 kohm: channel at vctrl with no DC load on it
xccp3 lp gp3 cap_cmim w=13u l=13u   $ 254 fF: as slice 0
xrbp3 gp3 tap1 vss rppd w=0.5u l=150u b=0   $ 77 kohm: as slice 0
xmvp3 sdp3 gp3 sdp3 vss sg13_lv_nmos w=5u l=0.3u ng=6 rfmode=1   $ 5 um: as slice 0
xcsp3 ln sdp3 cap_cmim w=13u l=13u   $ 254 fF: as the gate coupling
xrsp3 sdp3 vctrl vss rppd w=0.5u l=150u b=0   $ 77 kohm: channel at vctrl with no DC load on it

* varactor slices, gate on the negative side
xccn0 ln gn0 cap_cmim w=13u l=13u   $ 254 fF: as slice 0
xrbn0 gn0 vddvco vss rppd w=0.5u l=150u b=0   $ 77 kohm: as slice 0
xmvn0 sdn0 gn0 sdn0 vss sg13_lv_nmos w=5u l=0.3u ng=6 rfmode=1   $ 5 um: as slice 0
xcsn0 lp sdn0 cap_cmim w=13u l=13u   $ 254 fF: as the gate coupling
xrsn0 sdn0 vctrl vss rppd w=0.5u l=150u b=0   $ 77 kohm: channel at vctrl with no DC load on it
xccn1 ln gn1 cap_cmim w=13u l=13u   $ 254 fF: as slice 0
xrbn1 gn1 vddvco vss rppd w=0.5u l=150u b=0   $ 77 kohm: as slice 0
xmvn1 sdn1 gn1 sdn1 vss sg13_lv_nmos w=5u l=0.3u ng=6 rfmode=1   $ 5 um: as slice 0
xcsn1 lp sdn1 cap_cmim w=13u l=13u   $ 254 fF: as the gate coupling
xrsn1 sdn1 vctrl vss rppd w=0.5u l=150u b=0   $ 77 kohm: channel at vctrl with no DC load on it
xccn2 ln gn2 cap_cmim w=13u l=13u   $ 254 fF: as slice 0
xrbn2 gn2 vddvco vss rppd w=0.5u l=150u b=0   $ 77 kohm: as slice 0
xmvn2 sdn2 gn2 sdn2 vss sg13_lv_nmos w=5u l=0.3u ng=6 rfmode=1   $ 5 um: as slice 0
xcsn2 lp sdn2 cap_cmim w=13u l=13u   $ 254 fF: as the gate coupling
xrsn2 sdn2 vctrl vss rppd w=0.5u l=150u b=0   $ 77 kohm: channel at vctrl with no DC load on it
xccn3 ln gn3 cap_cmim w=13u l=13u   $ 254 fF: as slice 0
xrbn3 gn3 tap1 vss rppd w=0.5u l=150u b=0   $ 77 kohm: as slice 0
xmvn3 sdn3 gn3 sdn3 vss sg13_lv_nmos w=5u l=0.3u ng=6 rfmode=1   $ 5 um: as slice 0
xcsn3 lp sdn3 cap_cmim w=13u l=13u   $ 254 fF: as the gate coupling
xrsn3 sdn3 vctrl vss rppd w=0.5u l=150u b=0   $ 77 kohm: channel at vctrl with no DC load on it

* capacitor bank bit 0
xcb0p lp bp0 cap_cmim w=5.1u l=5.1u   $ 39 fF: 60 MHz a step near 6 GHz
xcb0n ln bn0 cap_cmim w=5.1u l=5.1u   $ matches the other side
xsw0 bp0 on0 bn0 vss sg13_lv_nmos w=20u l=0.13u ng=10   $ 20 um: bank Q near 25 with a 0.95 V gate
* Pull the plates to the band line, so an open switch sees -1.2 V gate-source and no forward junction.
xpu0p bp0 band0 vss rppd w=0.5u l=75u b=0   $ 38 kohm: plate bias, no static current
xpu0n bn0 band0 vss rppd w=0.5u l=75u b=0   $ 38 kohm: plate bias, no static current
xio0p on0 band0 vddvco vddvco sg13_lv_pmos w=0.5u l=0.13u   $ minimum: static gate driver
xio0n on0 band0 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum: static gate driver

* capacitor bank bit 1
xcb1p lp bp1 cap_cmim w=10.2u l=5.1u   $ 78 fF: twice bit 0
xcb1n ln bn1 cap_cmim w=10.2u l=5.1u   $ matches the other side
xsw1 bp1 on1 bn1 vss sg13_lv_nmos w=40u l=0.13u ng=20   $ 40 um: twice bit 0
xpu1p bp1 band1 vss rppd w=0.5u l=75u b=0   $ 38 kohm: plate bias, no static current
xpu1n bn1 band1 vss rppd w=0.5u l=75u b=0   $ 38 kohm: plate bias, no static current
xio1p on1 band1 vddvco vddvco sg13_lv_pmos w=0.5u l=0.13u   $ minimum: static gate driver
xio1n on1 band1 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum: static gate driver

* capacitor bank bit 2
xcb2p lp bp2 cap_cmim w=10.2u l=10.2u   $ 156 fF: four times bit 0
xcb2n ln bn2 cap_cmim w=10.2u l=10.2u   $ matches the other side
xsw2 bp2 on2 bn2 vss sg13_lv_nmos w=80u l=0.13u ng=40   $ 80 um: four times bit 0
xpu2p bp2 band2 vss rppd w=0.5u l=75u b=0   $ 38 kohm: plate bias, no static current
xpu2n bn2 band2 vss rppd w=0.5u l=75u b=0   $ 38 kohm: plate bias, no static current
xio2p on2 band2 vddvco vddvco sg13_lv_pmos w=0.5u l=0.13u   $ minimum: static gate driver
xio2n on2 band2 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum: static gate driver

* capacitor bank bit 3
xcb3p lp bp3 cap_cmim w=20.4u l=10.2u   $ 312 fF: eight times bit 0
xcb3n ln bn3 cap_cmim w=20.4u l=10.2u   $ matches the other side
xsw3 bp3 on3 bn3 vss sg13_lv_nmos w=160u l=0.13u ng=80   $ 160 um: eight times bit 0
xpu3p bp3 band3 vss rppd w=0.5u l=75u b=0   $ 38 kohm: plate bias, no static current
xpu3n bn3 band3 vss rppd w=0.5u l=75u b=0   $ 38 kohm: plate bias, no static current
xio3p on3 band3 vddvco vddvco sg13_lv_pmos w=0.5u l=0.13u   $ minimum: static gate driver
xio3n on3 band3 vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum: static gate driver

* route to the buffers and the detector
rwp lp outp 1   $ estimated wire load
rwn ln outn 1   $ estimated wire load
cwp outp vss 5f   $ estimated wire load
cwn outn vss 5f   $ estimated wire load
.ends vco_core
