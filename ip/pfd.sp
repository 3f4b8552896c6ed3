* Phase-frequency detector
.subckt pfd vdd vss ref div up dn near

* store the reference and divider edges
xupff upq upqn ref vdd rstb vdd vss sg13g2_dfrbp_1 $ kit flip-flop, D tied high
xdnff dnq dnqn div vdd rstb vdd vss sg13g2_dfrbp_1 $ kit flip-flop, D tied high

* reset both once UP and DN are high
xrstnand rstn upq dnq vdd vss sg13g2_nand2_1 $ unit cell, drives one delay cell
xrstdly1 rstmid rstn vdd vss sg13g2_dlygate4sd1_1 $ first half of the reset delay
xrstdly2 rstb rstmid vdd vss sg13g2_dlygate4sd1_1 $ second cell keeps the delay above 150 ps at the fast corner

* drive the pump
xupbuf up upq vdd vss sg13g2_buf_2 $ x2 for the fllcp switch drivers and wire
xdnbuf dn dnq vdd vss sg13g2_buf_2 $ x2 for the fllcp switch drivers and wire

* delay each output by the coincidence window
xupdly1 upmid upq vdd vss sg13g2_dlygate4sd2_1 $ long-channel delay cell, 170 ps
xupdly2 upd upmid vdd vss sg13g2_dlygate4sd1_1 $ 110 ps more, 0.35 ns window with the sampler's setup
xdndly1 dnmid dnq vdd vss sg13g2_dlygate4sd2_1 $ long-channel delay cell, 170 ps
xdndly2 dnd dnmid vdd vss sg13g2_dlygate4sd1_1 $ 110 ps more, 0.35 ns window with the sampler's setup

* sample each delayed copy on the other's rising edge
xupearly upearly upearlyn dnq upd vdd vdd vss sg13g2_dfrbp_1 $ kit flip-flop, set when UP led DN by more than the window
xdnearly dnearly dnearlyn upq dnd vdd vdd vss sg13g2_dfrbp_1 $ kit flip-flop, set when DN led UP by more than the window

* register near on the falling reference edge
* Both samples settle within 1 ns of the reference edge, and near changes only at the
* falling edge, half a period later, so it is steady at every clk_ctl edge.
xnearnor nearraw upearly dnearly vdd vss sg13g2_nor2_1 $ unit cell, drives one D input
xrefinv refn ref vdd vss sg13g2_inv_1 $ unit cell, one clock input
xnearff near nearn refn nearraw vdd vdd vss sg13g2_dfrbp_1 $ kit flip-flop, drives logic inputs
.ends pfd
