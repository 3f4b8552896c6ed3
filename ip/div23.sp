* div23: TSPC divide-by-2/3 cell
.subckt div23 vdd vss ck p mi mo o

* toggle flip-flop, input stage
xpa1 a_mid a_bar vdd vdd sg13_lv_pmos w=2u l=0.13u   $ 2 um: raises a_latch within the short low phase at 7 GHz
xpa2 a_latch ck a_mid vdd sg13_lv_pmos w=2u l=0.13u   $ 2 um: same stack as the device above
xna1 a_latch a_bar vss vss sg13_lv_nmos w=0.6u l=0.13u   $ 0.6 um: lowers a_latch within one period, light load on a_bar

* toggle flip-flop, precharged stage with the swallow branch
xpa3 a_dyn ck vdd vdd sg13_lv_pmos w=1.5u l=0.13u   $ 1.5 um: precharges a_dyn in the low phase
xna2 a_dyn a_latch a_foot vss sg13_lv_nmos w=1.6u l=0.13u   $ 1.6 um: discharges a_dyn early in the high phase
xna3 a_foot ck vss vss sg13_lv_nmos w=2u l=0.13u   $ 2 um: shared by both branches, so wider than either
xna4 a_dyn mo a_swallow vss sg13_lv_nmos w=1.6u l=0.13u   $ 1.6 um: as strong as the toggle branch, which keeps the a_bar dip at a swallow short
xna5 a_swallow p a_foot vss sg13_lv_nmos w=1.6u l=0.13u   $ 1.6 um: same stack as the device above

* toggle flip-flop, output stage
xpa4 a_bar a_dyn vdd vdd sg13_lv_pmos w=1.5u l=0.13u   $ 1.5 um: raises a_bar within the high phase
xna6 a_bar ck a_tail vss sg13_lv_nmos w=0.75u l=0.13u   $ 0.75 um: full fall at 6 GHz slow, weak enough to keep the duty near half
xna7 a_tail a_dyn vss vss sg13_lv_nmos w=0.75u l=0.13u   $ 0.75 um: same stack as the device above

* Buffer the output clock through four inverters, so that o rises with a_bar, on the edge where
* this cell samples mi. The next cell's modulus output then changes about one clock period
* later, half way to the next sampling edge. With three inverters it changed within 10 ps of
* the sampling edge at 7 GHz, and the swallow was decided at mid levels.
xpa5 o_first a_bar vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ 0.5 um: small load on the toggle loop
xna8 o_first a_bar vss vss sg13_lv_nmos w=0.3u l=0.13u   $ 0.3 um: small load on the toggle loop
xpa6 o_second o_first vdd vdd sg13_lv_pmos w=1.2u l=0.13u   $ 1.2 um: taper of about 2.5
xna9 o_second o_first vss vss sg13_lv_nmos w=0.6u l=0.13u   $ 0.6 um: taper of about 2.5
xpa7 o_third o_second vdd vdd sg13_lv_pmos w=2u l=0.13u   $ 2 um: taper of about 2 into the last inverter
xna10 o_third o_second vss vss sg13_lv_nmos w=1u l=0.13u   $ 1 um: same load as the PMOS
xpa8 o o_third vdd vdd sg13_lv_pmos w=4u l=0.13u   $ 4 um: drives the next cell's clock input, about 15 fF
xna11 o o_third vss vss sg13_lv_nmos w=2u l=0.13u   $ 2 um: drives the next cell's clock input, about 15 fF

* Gate the modulus flip-flop with a_latch, which is high only in the low phase before a_bar
* rises. The output buffer did this before, but it follows the dip on a_bar at a swallow.
xpm1 m_mid a_latch vdd vdd sg13_lv_pmos w=1u l=0.13u   $ 1 um: raises m_latch in the low phase, light load on a_latch
xpm2 m_mid mi vdd vdd sg13_lv_pmos w=1u l=0.13u   $ 1 um: same as the device above
xpm3 m_latch ck m_mid vdd sg13_lv_pmos w=1.5u l=0.13u   $ 1.5 um: same stack as the devices above
xnm1 m_latch a_latch m_stack vss sg13_lv_nmos w=0.5u l=0.13u   $ 0.5 um: lowers m_latch within the low phase after a_latch rises, light load on a_latch
xnm2 m_stack mi vss vss sg13_lv_nmos w=0.8u l=0.13u   $ 0.8 um: mi settles early, so the late a_latch device sits at the output

* modulus flip-flop, precharged stage
* Hold m_latch high while m_dyn is low. Without the keeper m_latch floated in the high phase
* and sagged to 0.87 V at fast and 7 GHz while m_dyn discharged.
xpm7 m_latch m_dyn vdd vdd sg13_lv_pmos w=0.3u l=0.13u   $ 0.3 um: keeper, weak against the modulus stack in the low phase
xpm4 m_dyn ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u   $ 0.8 um: precharges m_dyn within a 3.9 GHz low phase at slow
xnm3 m_dyn m_latch m_foot vss sg13_lv_nmos w=1.2u l=0.13u   $ 1.2 um: discharges m_dyn before the output stage dips far
xnm4 m_foot ck vss vss sg13_lv_nmos w=1.2u l=0.13u   $ 1.2 um: same stack as the device above

* modulus flip-flop, output stage
xpm5 m_bar m_dyn vdd vdd sg13_lv_pmos w=0.8u l=0.13u   $ 0.8 um: restores m_bar quickly, it gates the previous cell's modulus
xnm5 m_bar ck m_tail vss sg13_lv_nmos w=0.8u l=0.13u   $ 0.8 um: lowers m_bar to under a quarter of VDD within a 3.9 GHz high phase at slow
xnm6 m_tail m_dyn vss vss sg13_lv_nmos w=0.8u l=0.13u   $ 0.8 um: same stack as the device above

* buffer the modulus output
xpm6 mo m_bar vdd vdd sg13_lv_pmos w=0.8u l=0.13u   $ 0.8 um: the last cell drives the pfd and div4 clocks, about 10 fF
xnm7 mo m_bar vss vss sg13_lv_nmos w=0.8u l=0.13u   $ 0.8 um: as wide as the PMOS, so the threshold sits low and a dip on m_bar stays off mo

* estimated wire loads
cw_a_latch a_latch vss 0.5f
cw_a_dyn a_dyn vss 0.5f
cw_a_bar a_bar vss 0.5f
cw_a_mid a_mid vss 0.3f
cw_a_foot a_foot vss 0.3f
cw_a_swallow a_swallow vss 0.3f
cw_a_tail a_tail vss 0.3f
cw_o_first o_first vss 0.3f
cw_o_second o_second vss 0.3f
cw_o_third o_third vss 0.3f
cw_m_latch m_latch vss 0.5f
cw_m_dyn m_dyn vss 0.5f
cw_m_bar m_bar vss 0.5f
cw_m_mid m_mid vss 0.3f
cw_m_stack m_stack vss 0.3f
cw_m_foot m_foot vss 0.3f
cw_m_tail m_tail vss 0.3f
cw_ck ck vss 1f
.ends
