* div4: two TSPC divide-by-2 stages
.subckt div4 vdd vss ck clk_wd cnt

* first toggle on ck (200 MHz)
xp1 first_mid first_bar vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ 0.5 um: 200 MHz leaves 2 ns for the series pull-up
xp2 first_latch ck first_mid vdd sg13_lv_pmos w=0.5u l=0.13u   $ 0.5 um: same stack as the device above
xn1 first_latch first_bar vss vss sg13_lv_nmos w=0.3u l=0.13u   $ 0.3 um: near minimum, speed is not needed here
xp3 first_dyn ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ 0.5 um: precharges one gate pair in a 2.3 ns low phase
xn2 first_dyn first_latch first_foot vss sg13_lv_nmos w=0.5u l=0.13u   $ 0.5 um: discharges first_dyn well ahead of the output stage
xn3 first_foot ck vss vss sg13_lv_nmos w=0.5u l=0.13u   $ 0.5 um: same stack as the device above
xp4 first_bar first_dyn vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ 0.6 um: drives the stage input and the output inverter
xn4 first_bar ck first_tail vss sg13_lv_nmos w=0.4u l=0.13u   $ 0.4 um: kept weaker than the stage above to limit the output dip
xn5 first_tail first_dyn vss vss sg13_lv_nmos w=0.4u l=0.13u   $ 0.4 um: same stack as the device above

* clk_wd buffer
xp5 clk_wd first_bar vdd vdd sg13_lv_pmos w=1u l=0.13u   $ 1 um: drives the second toggle and a few logic clock pins
xn6 clk_wd first_bar vss vss sg13_lv_nmos w=0.5u l=0.13u   $ 0.5 um: balanced edges with the PMOS above

* second toggle on clk_wd (100 MHz)
xp6 second_mid second_bar vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ 0.5 um: same sizes as the first toggle
xp7 second_latch clk_wd second_mid vdd sg13_lv_pmos w=0.5u l=0.13u   $ 0.5 um: same sizes as the first toggle
xn7 second_latch second_bar vss vss sg13_lv_nmos w=0.3u l=0.13u   $ 0.3 um: same sizes as the first toggle
xp8 second_dyn clk_wd vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ 0.5 um: same sizes as the first toggle
xn8 second_dyn second_latch second_foot vss sg13_lv_nmos w=0.5u l=0.13u   $ 0.5 um: same sizes as the first toggle
xn9 second_foot clk_wd vss vss sg13_lv_nmos w=0.5u l=0.13u   $ 0.5 um: same sizes as the first toggle
xp9 second_bar second_dyn vdd vdd sg13_lv_pmos w=0.6u l=0.13u   $ 0.6 um: same sizes as the first toggle
xn10 second_bar clk_wd second_tail vss sg13_lv_nmos w=0.4u l=0.13u   $ 0.4 um: same sizes as the first toggle
xn11 second_tail second_dyn vss vss sg13_lv_nmos w=0.4u l=0.13u   $ 0.4 um: same sizes as the first toggle

* cnt buffer
xp10 cnt second_bar vdd vdd sg13_lv_pmos w=1u l=0.13u   $ 1 um: drives a few logic clock pins
xn12 cnt second_bar vss vss sg13_lv_nmos w=0.5u l=0.13u   $ 0.5 um: balanced edges with the PMOS above
.ends
