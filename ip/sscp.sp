* sscp, sampling transconductance pump
.subckt sscp vdd vss hp hn en ib vctrl

* bias diode and tails
xmbias ib ib vss vss sg13_lv_nmos w=5u l=4u ng=5   $ 5 units of 2 uA: node at 0.39-0.47 V, long for matching
xmtp sp ib vss vss sg13_lv_nmos w=2u l=4u ng=2   $ 2 units: 4 uA tail for the hp side
xmtn sn ib vss vss sg13_lv_nmos w=2u l=4u ng=2   $ 2 units: 4 uA tail for the hn side
xmrp rp ib vss vss sg13_lv_nmos w=2u l=4u ng=2   $ 2 units: replica of the tail, feeds the mirror while disabled
xmrn rn ib vss vss sg13_lv_nmos w=2u l=4u ng=2   $ 2 units: replica of the tail, feeds the mirror while disabled

* degenerated pair
xm1 dp hp sp vss sg13_lv_nmos w=0.75u l=0.5u ng=1   $ W/L 1.5: its 1/gm share keeps Gm times rppd within 3 % over corners, 0.4 um2 of gate
xm2 dn hn sn vss sg13_lv_nmos w=0.75u l=0.5u ng=1   $ matches the other side
xrdeg sp sn vss rppd w=0.5u l=267u b=0   $ 137 kohm: sets Gm with the mirror ratio, 0.55 V across it at full tail current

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
xmpac vctrl vcp pa vdd sg13_lv_pmos w=4u l=0.5u ng=2   $ cascode in weak inversion: output resistance at 0.35 V of headroom
xmpb mb mb vdd vdd sg13_lv_pmos w=6u l=0.5u ng=3   $ matches the hp side
xmpbo pb mb vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2   $ 2 units: two thirds of the hn side current
xmpbc nbt vcp pb vdd sg13_lv_pmos w=4u l=0.5u ng=2   $ same drain voltage as the hp side source
xmnb nbm nbt vss vss sg13_lv_nmos w=1u l=1u ng=1   $ small gate for a fast pole, low-voltage cascode diode
xmnbd nbt vcn nbm vss sg13_lv_nmos w=2u l=1u ng=1   $ copies the output cascode drain voltage
xmnbo nom nbt vss vss sg13_lv_nmos w=1u l=1u ng=1   $ sinks two thirds of the hn side current
xmnbc vctrl vcn nom vss sg13_lv_nmos w=2u l=1u ng=1   $ cascode in weak inversion: output resistance down to 0.2 V

* cascode bias
xmcs1 vcp ib vss vss sg13_lv_nmos w=1u l=4u ng=1   $ 1 unit: 2 uA
xrcp pr vcp vss rhigh w=0.5u l=32u b=0   $ 95 kohm: 0.19 V below a source-gate drop, leaves 0.15 V on the mirror
xmcp pr pr vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1   $ same current density as the mirror units
xmcp2 vcn pr vdd vdd sg13_lv_pmos w=3u l=0.5u ng=1   $ copies the 2 uA
xrcn vcn nr vss rhigh w=0.5u l=20u b=0   $ 60 kohm: 0.12 V above a gate drop, leaves about 0.15 V on the sink
xmcn nr nr vss vss sg13_lv_nmos w=0.75u l=1u ng=1   $ same current density as the sink units

* enable inverter
xmeip enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ drives four small switch gates
xmein enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ balanced edges with the pmos
.ends sscp
