* lpf, loop filter with preset
.subckt lpf vdd vss vctrl vref preset

* zero resistor and integrating capacitor
xrz vctrl mid vss rppd w=2u l=38.3u b=0   $ 5 kohm: zero at 1 MHz with C1, same material as the pump's degeneration
xc1a mid vss cap_cmim w=73u l=73u   $ 8 pF, one of four making C1 = 32 pF
xc1b mid vss cap_cmim w=73u l=73u   $ 8 pF, one of four making C1 = 32 pF
xc1c mid vss cap_cmim w=73u l=73u   $ 8 pF, one of four making C1 = 32 pF
xc1d mid vss cap_cmim w=73u l=73u   $ 8 pF, one of four making C1 = 32 pF

* ripple capacitor
xc2 vctrl vss cap_cmim w=16.3u l=16.3u   $ 0.4 pF: with the varactors' 1.5-1.8 pF on vctrl, C2 near 2 pF and the pole near 16 MHz

* preset level, five sixths of vref
xrd1 vref vp vss rhigh w=0.5u l=40.5u b=0   $ 120 kohm unit: six units load vref with 0.83 uA
xrd2 vp d2 vss rhigh w=0.5u l=40.5u b=0   $ 120 kohm unit
xrd3 d2 d3 vss rhigh w=0.5u l=40.5u b=0   $ 120 kohm unit
xrd4 d3 d4 vss rhigh w=0.5u l=40.5u b=0   $ 120 kohm unit
xrd5 d4 d5 vss rhigh w=0.5u l=40.5u b=0   $ 120 kohm unit
xrd6 d5 vss vss rhigh w=0.5u l=40.5u b=0   $ 120 kohm unit

* preset control
xmipp presetb preset vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   $ drives two small gates
xmipn presetb preset vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ balanced with the pmos

* amplifier bias, off while preset is low
xmbd pb pb vdd vdd sg13_lv_pmos w=2u l=1u ng=1   $ reference diode for the 4:1 tail
xrb pb rb vss rhigh w=0.5u l=17u b=0   $ 50 kohm: about 10 uA from the supply
xmbs rb preset vss vss sg13_lv_nmos w=1u l=0.13u ng=1   $ cuts the reference current while preset is low

* follower amplifier
xmt tail pb vdd vdd sg13_lv_pmos w=8u l=1u ng=4   $ 4 units, about 33 uA: 1/gm near the 5 kohm zero resistor, settles in 2 us
xmp1 o1 vp tail vdd sg13_lv_pmos w=24u l=0.5u ng=6   $ weak inversion: low source-gate drop leaves headroom for the tail
xmp2 oo oo tail vdd sg13_lv_pmos w=24u l=0.5u ng=6   $ matches the reference input, gate on the output
xmn1 o1 o1 vss vss sg13_lv_nmos w=4u l=1u ng=2   $ mirror load near the 0.5 V output level
xmn2 oo o1 vss vss sg13_lv_nmos w=4u l=1u ng=2   $ matches the diode

* preset switch
xmsn vctrl preset oo vss sg13_lv_nmos w=2u l=0.3u ng=1   $ 0.3 um: low leakage when open, kilohms when closed
xmsp vctrl presetb oo vdd sg13_lv_pmos w=4u l=0.3u ng=1   $ twice the nmos width for a flat on-resistance
.ends lpf
