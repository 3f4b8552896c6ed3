* div2: TSPC divide-by-2
.subckt div2 vdd vss ck o

* input stage, transparent while ck is low
xp1 mid q_bar vdd vdd sg13_lv_pmos w=2u l=0.13u   $ 2 um: raises latch within the short low phase at 7 GHz
xp2 latch ck mid vdd sg13_lv_pmos w=2u l=0.13u   $ 2 um: same stack as the device above
xn1 latch q_bar vss vss sg13_lv_nmos w=0.6u l=0.13u   $ 0.6 um: lowers latch within one period, light load on q_bar

* precharged stage
xp3 dyn ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u   $ 1.5 um: precharges dyn in the low phase
xn2 dyn latch foot vss sg13_lv_nmos w=1.2u l=0.13u   $ 1.2 um: discharges dyn early in the high phase
xn3 foot ck vss vss sg13_lv_nmos w=1.2u l=0.13u   $ 1.2 um: same stack as the device above

* output stage
xp4 q_bar dyn vdd vdd sg13_lv_pmos w=1.5u l=0.13u   $ 1.5 um: raises q_bar within the high phase
xn4 q_bar ck tail vss sg13_lv_nmos w=0.75u l=0.13u   $ 0.75 um: full fall within the high phase, weak enough to keep the dip on q_bar short
xn5 tail dyn vss vss sg13_lv_nmos w=0.75u l=0.13u   $ 0.75 um: same stack as the device above

* Buffer the output from latch, not from q_bar. q_bar is high for about a third of the
* period at 7 GHz, and the buffer narrowed that pulse until the next cell swallowed wrongly.
xp5 o_first latch vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ 0.5 um: small load on the toggle loop
xn6 o_first latch vss vss sg13_lv_nmos w=0.3u l=0.13u   $ 0.3 um: small load on the toggle loop
xp6 o_second o_first vdd vdd sg13_lv_pmos w=1.2u l=0.13u   $ 1.2 um: taper of about 2.5
xn7 o_second o_first vss vss sg13_lv_nmos w=0.6u l=0.13u   $ 0.6 um: taper of about 2.5
xp7 o o_second vdd vdd sg13_lv_pmos w=3u l=0.13u   $ 3 um: fast edges on the next cell's clock input, about 10 fF
xn8 o o_second vss vss sg13_lv_nmos w=1.5u l=0.13u   $ 1.5 um: fast edges on the next cell's clock input, about 10 fF
.ends div2
