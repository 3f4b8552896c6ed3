* sscp, sampling transconductance pump
.subckt sscp vdd vss hp hn en ib vctrl

* bias diode and tails
xmbias ib ib vss vss sg13_lv_nmos w=5u l=4u ng=5   $ 5 units of 2 uA: node at 0.39-0.47 V, long for matching
xmtp sp ib vss vss sg13_lv_nmos w=2u l=4u ng=2   $ 2 units: 4 uA tail for the hp side
xmtn sn ib vss vss sg13_lv_nmos w=2u l=4u ng=2   $ 2 units: 4 uA tail for the hn side
xmrp rp ib vss vss sg13_lv_nmos w=2u l=4u ng=2   $ 2 units: replica of the tail, feeds the mirror while disabled
xmrn rn ib vss vss sg13_lv_nmos w=2u l=4u ng=2   $ 2 units: replica of the tail, feeds the mirror while disabled

* degenerated pair
xm1 dp hp sp vss sg13_lv_nmos w=0.75u l=0.5u ng=1   $ W/L 1.5, 0.4 um2 of gate: a light load on the isolated hold node
xm2 dn hn sn vss sg13_lv_nmos w=0.75u l=0.5u ng=1   $ matches the other side
xrdeg sp sn vss rppd w=0.5u l=252u b=0   $ 129 kohm: with the pair's own 2/gm and the 2/3 mirrors, Gm near 6.4 uS for a 4.24 MHz crossover

* steering switches
xsp1 ma en dp vss sg13_lv_nmos w=1u l=0.13u ng=1   $ 1 um: carries up to 6 uA as a cascode, so the pair drain barely moves between states
xsp2 vdd enb dp vss sg13_lv_nmos w=1u l=0.13u ng=1   $ dumps the pair current, holds the drain near its enabled level
xsn1 mb en dn vss sg13_lv_nmos w=1u l=0.13u ng=1   $ matches the other side
xsn2 vdd enb dn vss sg13_lv_nmos w=1u l=0.13u ng=1   $ matches the other side
xsr1 ma enb rp vss sg13_lv_nmos w=1u l=0.13u ng=1   $ matches the pair switches
xsr2 vdd en rp vss sg13_lv_nmos w=1u l=0.13u ng=1   $ matches the pair switches
xsr3 mb enb rn vss sg13_lv_nmos w=1u l=0.13u ng=1   $ matches the pair switches
xsr4 vdd en rn vss sg13_lv_nmos w=1u l=0.13u ng=1   $ matches the pair switches

* output mirrors, two-thirds scale
xmpa ma ma vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3   $ 3 units: short for a fast mirror pole and a low source-gate drop
xmpao pa ma vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2   $ 2 units: two thirds of the hp side current
xmpac vctrl up_gate pa vdd sg13_lv_pmos w=4u l=0.5u ng=2   $ cascode in weak inversion: output resistance at 0.35 V of headroom
xmpad vss up_dump_gate pa vdd sg13_lv_pmos w=4u l=0.5u ng=2   $ dump cascode, takes the up current while disabled
xmpb mb mb vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3   $ matches the hp side
xmpbo pb mb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2   $ 2 units: two thirds of the hn side current
xmpbc nbt vcp pb vdd sg13_lv_pmos w=4u l=0.5u ng=2   $ same drain voltage as the hp side source
xmnb nbm nbt vss vss sg13_lv_nmos w=1u l=1u ng=1   $ small gate for a fast pole, low-voltage cascode diode
xmnbd nbt vcn nbm vss sg13_lv_nmos w=2u l=1u ng=1   $ copies the output cascode drain voltage
xmnbo nom nbt vss vss sg13_lv_nmos w=1u l=1u ng=1   $ sinks two thirds of the hn side current
xmnbc vctrl down_gate nom vss sg13_lv_nmos w=2u l=1u ng=1   $ cascode in weak inversion: output resistance down to 0.2 V
xmnbx vdd down_dump_gate nom vss sg13_lv_nmos w=2u l=1u ng=1   $ dump cascode, supplies the down current while disabled

* Steer the output currents at the cascodes. Disabled, both output cascodes are cut off
* and the dump cascodes carry the mirror currents, so the mirror nodes do not move and
* vctrl sees only the leakage of two off devices. The outputs follow out_on, which rises
* with en but falls only after en has stayed low for much longer than half a reference
* period, so in lock the outputs stay connected and the mirrors' settling tail still
* reaches vctrl.
xgpo1 up_gate out_on vcp vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ passes vcp to the output cascode while enabled
xgpo2 up_gate out_off vcp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ completes the transmission gate
xgpo3 up_gate out_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ cuts the output cascode off while disabled
xgpd1 up_dump_gate out_off vcp vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ passes vcp to the dump cascode while disabled
xgpd2 up_dump_gate out_on vcp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ completes the transmission gate
xgpd3 up_dump_gate out_off vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ cuts the dump cascode off while enabled
xgno1 down_gate out_on vcn vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ passes vcn to the output cascode while enabled
xgno2 down_gate out_off vcn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ completes the transmission gate
xgno3 down_gate out_off vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ cuts the output cascode off while disabled
xgnd1 down_dump_gate out_off vcn vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ passes vcn to the dump cascode while disabled
xgnd2 down_dump_gate out_on vcn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   $ completes the transmission gate
xgnd3 down_dump_gate out_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ cuts the dump cascode off while enabled

* cascode bias
xmcs1 vcp ib vss vss sg13_lv_nmos w=1u l=4u ng=1   $ 1 unit: 2 uA
xrcp pr vcp vss rhigh w=0.5u l=32u b=0   $ 95 kohm: 0.19 V below a source-gate drop, leaves 0.15 V on the mirror
xmcp pr pr vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1   $ same current density as the mirror units
xmcp2 vcn pr vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1   $ copies the 2 uA
xrcn vcn nr vss rhigh w=0.5u l=20u b=0   $ 60 kohm: 0.12 V above a gate drop, leaves about 0.15 V on the sink
xmcn nr nr vss vss sg13_lv_nmos w=0.75u l=1u ng=1   $ same current density as the sink units
xccp vcp vdd cap_cmim w=20u l=20u   $ 0.6 pF: holds vcp while the steering gates switch on it
xccn vcn vss cap_cmim w=20u l=20u   $ 0.6 pF: holds vcn while the steering gates switch on it

* output enable, falling well after en
xmlr linger en vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ empties linger at once while en is high
xmlc linger en vdd vdd sg13_lv_pmos w=0.3u l=4u ng=1   $ long and narrow: charges linger slowly once en falls
xcl linger vss cap_cmim w=4u l=4u   $ 25 fF: linger is still under 0.1 V 2.5 ns after en falls (tt)
xmo1p out_on linger vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ out_on is high while linger is low
xmo1n out_on linger vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ balanced edges with the pmos
xmo2p out_off out_on vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ complement for the transmission gates
xmo2n out_off out_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ balanced edges with the pmos

* enable inverter
xmeip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ drives the steering switches
xmein enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ balanced edges with the pmos
.ends sscp
