* constant-gm bias and reference
.subckt cgm_bias vdd vss en ib_sscp ib_fll ib_cml vref vvar vbn

* invert enable
xmenp en_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ logic inverter, drives gates only
xmenn en_n en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ logic inverter, drives gates only

* set the core current
xmc1 bias_n bias_n vss vss sg13_lv_nmos w=4u l=2u ng=1 $ weak inversion at 4 uA, long for matching
xmc2 core_p bias_n core_s vss sg13_lv_nmos w=4u l=2u ng=1 m=4 $ 4 units: ratio 4 sets gm = ln4 n/R
xrc core_s vss vss rppd w=0.5u l=36u b=0 $ 19 kohm: 4 uA core current
xmc3 core_p core_p vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ mirror, long for low offset
xmc4 bias_n core_p vdd vdd sg13_lv_pmos w=2u l=2u ng=1 $ mirror, long for low offset

* start the core and bandgap
xmsp startup en_n vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 $ weak pull-up, under 0.5 uA while on
xmsn startup bandgap vss vss sg13_lv_nmos w=1u l=1u ng=1 $ overrides the pull-up once bandgap passes 0.4 V
xmse startup en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ holds start-up off while disabled
xms1 core_p startup vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ weak, so the running core overrides it
xms2 bg_gate startup vss vss sg13_lv_nmos w=0.3u l=1u ng=1 $ weak, so the running loop overrides it

* hold everything off while disabled
xmd1 core_p en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ switch, gate line only
xmd2 bias_n en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ switch, gate line only
xmd3 bg_gate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ switch, gate line only
xmd4 vi_gate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ switch, gate line only
xmd5 buffer_gate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ switch, gate line only
xmd6 vref en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ discharges vref and its loads
xmd7 ib_cml en_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ turns the CML tails fully off

* equalize the bandgap nodes
xma1 bg_mirror node_b bg_tail vss sg13_lv_nmos w=4u l=2u ng=1 $ moderate inversion keeps the tail above 0.15 V
xma2 bg_gate node_a bg_tail vss sg13_lv_nmos w=4u l=2u ng=1 $ moderate inversion keeps the tail above 0.15 V
xma3 bg_mirror bg_mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=1 $ low Vsg matches the bg_gate level
xma4 bg_gate bg_mirror vdd vdd sg13_lv_pmos w=8u l=2u ng=1 $ low Vsg matches the bg_gate level
xma5 bg_tail bias_n vss vss sg13_lv_nmos w=4u l=2u ng=1 $ 1:1 copy of the core, 4 uA
xcbg bg_gate vdd cap_cmim w=20u l=20u $ 0.6 pF dominant pole of the bandgap loop

* sum the PTAT and CTAT currents
* The diodes are the p+ source and drain junctions of PMOS devices whose n-well sits on vss (the vertical PNP of the process). Their gate is tied to the source, so no channel current flows.
xmba node_a bg_gate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ wide, so bg_gate stays high for the amplifier
xmbb node_b bg_gate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ wide, so bg_gate stays high for the amplifier
xmbc bandgap bg_gate vdd vdd sg13_lv_pmos w=16u l=2u ng=2 $ wide, so bg_gate stays high for the amplifier
xd1 node_a node_a node_a vss sg13_lv_pmos w=2u l=0.5u ng=1 $ one junction unit
xd2 node_e node_e node_e vss sg13_lv_pmos w=2u l=0.5u ng=1 m=8 $ eight units: Vt ln8 = 54 mV
xr1 node_b node_e vss rppd w=0.5u l=81u b=0 $ 42 kohm: PTAT share for a flat vref
xr3a node_a vss vss rppd w=0.5u l=548u b=0 $ 285 kohm: CTAT share
xr3b node_b vss vss rppd w=0.5u l=548u b=0 $ 285 kohm: CTAT share
xr4 bandgap vss vss rppd w=0.5u l=285u b=0 $ 148 kohm: scales the sum to 0.6 V
xcvbg bandgap vss cap_cmim w=20u l=20u $ 0.6 pF filters the high-impedance node

* buffer vref
xmo1 buffer_mirror vref buffer_tail vss sg13_lv_nmos w=4u l=2u ng=1 $ same pair as the bandgap amplifier
xmo2 buffer_gate bandgap buffer_tail vss sg13_lv_nmos w=4u l=2u ng=1 $ same pair as the bandgap amplifier
xmo3 buffer_mirror buffer_mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ Vsg near that of the output device
xmo4 buffer_gate buffer_mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ Vsg near that of the output device
xmo5 buffer_tail bias_n vss vss sg13_lv_nmos w=4u l=2u ng=1 $ 1:1 copy of the core, 4 uA
xmo6 vref buffer_gate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ sources 8 uA plus the 1 uA divider load
xmo7 vref bias_n vss vss sg13_lv_nmos w=4u l=2u ng=1 m=2 $ 8 uA sink keeps the output stage in class A
xcc buffer_gate buffer_zero cap_cmim w=30u l=30u $ 1.35 pF Miller compensation
xrz buffer_zero vref vss rppd w=0.5u l=20u b=0 $ 10 kohm moves the right-half-plane zero away

* force vref across the sense resistor
xmv1 vi_mirror vi_sense vi_tail vss sg13_lv_nmos w=4u l=2u ng=1 $ same pair as the bandgap amplifier
xmv2 vi_gate bandgap vi_tail vss sg13_lv_nmos w=4u l=2u ng=1 $ same pair as the bandgap amplifier
xmv3 vi_mirror vi_mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ Vsg near that of the output units
xmv4 vi_gate vi_mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ Vsg near that of the output units
xmv5 vi_tail bias_n vss vss sg13_lv_nmos w=4u l=2u ng=1 $ 1:1 copy of the core, 4 uA
xrv vi_sense vss vss rppd w=0.5u l=46u b=0 $ 24 kohm: 25 uA at 0.6 V

* mirror the vref/R current to the outputs
xmp0 vi_sense vi_gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=5 $ five 5 uA units carry the sense current
xmpr ib_cml vi_gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=20 $ twenty units: 100 uA reference
xmps ib_sscp vi_gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=2 $ two units: 10 uA, 0.34 V headroom at 1.14 V
xmpf ib_fll vi_gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=2 $ two units: 10 uA, 0.34 V headroom at 1.14 V
xmref ib_cml ib_cml vss vss sg13_lv_nmos w=2u l=0.5u ng=1 $ same unit as the CML tails
xccml ib_cml vss cap_cmim w=36u l=36u $ 1.9 pF holds the tail gates against kickback

* amplify vref to the varactor bias
xmg1 gain_mirror gain_sense gain_tail vss sg13_lv_nmos w=4u l=2u ng=1 $ same pair as the bandgap amplifier
xmg2 gain_gate vref gain_tail vss sg13_lv_nmos w=4u l=2u ng=1 $ same pair as the bandgap amplifier
xmg3 gain_mirror gain_mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ Vsg near that of the output device
xmg4 gain_gate gain_mirror vdd vdd sg13_lv_pmos w=4u l=2u ng=1 $ Vsg near that of the output device
xmg5 gain_tail bias_n vss vss sg13_lv_nmos w=4u l=2u ng=1 $ 1:1 copy of the core, 4 uA
xmg6 gain_out gain_gate vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 $ sources the 4 uA sink and the 6 uA divider
xmg7 gain_out bias_n vss vss sg13_lv_nmos w=4u l=2u ng=1 $ 4 uA sink keeps the output stage in class A
xcg gain_gate gain_zero cap_cmim w=30u l=30u $ 1.35 pF Miller compensation
xrgz gain_zero gain_out vss rppd w=0.5u l=20u b=0 $ 10 kohm moves the right-half-plane zero away
xrg1 gain_out gain_sense vss rppd w=0.5u l=93.3u b=0 $ 49 kohm: with the lower leg, gain 1.47 gives 0.88 V
xrg2 gain_sense vss vss rppd w=0.5u l=200u b=0 $ 104 kohm: lower leg of the gain divider
xmd8 gain_gate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ switch, gate line only

* filter the varactor bias
xrf gain_out vvar vss rppd w=0.5u l=400u b=0 $ 208 kohm: corner 140 kHz with the capacitor
xcf vvar vss cap_cmim w=60u l=60u $ 5.4 pF: ripple on vvar moves the frequency at the full K_VCO

* core NMOS gate bias
* vbn comes from a replica of one 1 um finger of a core NMOS over a scaled share of the tail
* resistor, so the core current follows the replica's at every corner and the NMOS threshold is
* tracked. vbn is made on VDD and filtered in two stages, because the frequency moves about
* 1.1 GHz/V with it. The filter is bypassed for about 2 us after enable, so that vbn follows the
* replica while the regulator and the core start.
xmpn vbn_raw vi_gate vdd vdd sg13_lv_pmos w=4u l=2u ng=1 m=3 $ three units: 15 uA into the replica
xmnd vbn_raw vbn_raw vbn_s vss sg13_lv_nmos w=1u l=0.25u ng=1 $ one finger of a core device
xrnd vbn_s vss vss rppd w=0.5u l=17u b=0 $ 8.9 kohm: sets the core near 3.2 mA at tail code 0
xrnf vbn_raw vbn_mid vss rppd w=0.5u l=400u b=0 $ 208 kohm: 104 kohm left 59 dB at 1 MHz at fast
xcnm vbn_mid vss cap_cmim w=60u l=60u $ 5.4 pF
xrnf2 vbn_mid vbn vss rppd w=0.5u l=400u b=0 $ 208 kohm: second stage
xcnf vbn vss cap_cmim w=60u l=60u $ 5.4 pF: also holds vbn against the core gates' coupling
xmd9 vbn_raw en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ discharges vbn while disabled

* bypass the vbn filter at start-up
xmbn1 vbn_raw bypass vbn_mid vss sg13_lv_nmos w=2u l=0.13u ng=1 $ 2 um: far below 208 kohm while vbn is low
xmbp1 vbn_raw bypass_q vbn_mid vbn_raw sg13_lv_pmos w=2u l=0.13u ng=1 $ PMOS half, so the switch still conducts near the top of vbn at the slow corner
xmbn2 vbn_mid bypass vbn vss sg13_lv_nmos w=2u l=0.13u ng=1 $ as xmbn1
xmbp2 vbn_mid bypass_q vbn vbn_mid sg13_lv_pmos w=2u l=0.13u ng=1 $ as xmbp1

* time the bypass from enable
* The bypass must outlast the regulator's start, because vddvco's rise kicks vbn up by 10 to 40 mV
* through the core's coupling capacitors. Through the closed bypass the replica pulls it back within
* about 0.5 us, and through the filter it would take several microseconds.
xrtm en timer vss rppd w=0.5u l=1923u b=0 $ 1 Mohm: with 3.8 pF, bypass ends 1.5, 1.9 and 2.4 us after enable at fast, tt and slow
xctm timer vss cap_cmim w=50.3u l=50.3u $ 3.8 pF
xmtd timer en_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ clears the timer while disabled
xmt1p bypass timer vdd vdd sg13_lv_pmos w=0.5u l=0.5u ng=1 $ long, so the slow timer edge draws little
xmt1n bypass timer vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 $ long, so the slow timer edge draws little
xmt2p bypass_q bypass vbn_raw vbn_raw sg13_lv_pmos w=1u l=0.13u ng=1 $ inverter on vbn_raw: driven to VDD, the PMOS halves' gates cost 1 dB of rejection
xmt2n bypass_q bypass vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ inverter on vbn_raw
.ends
