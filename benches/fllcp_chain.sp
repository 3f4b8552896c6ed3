* Helper loop chain of the top level
* Its own bias block, refbuf with the sampler and the main pump's and-gate on its outputs, the pfd,
* fllcp, and the logic's and-gate on en_fll. vctrl is a port, held by the bench.
.subckt fllcp_chain vdd vss samp ref_in div state lost_n clk_ctl vc
xbias vdd vss vdd ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xrsscp ib_sscp vss vss rppd w=0.5u l=40u b=0 $ the main pump's bias input
xref vdd vss ref_in smp smpb ref_pfd clk_ctl refbuf
xsspd vdd vss samp samp smp smpb hp hn sspd
xpumpand pump_on smp vss vdd vss sg13g2_and2_1 $ the main pump's enable gate
xpfd vdd vss ref_pfd div up dn near pfd
xnear nearn near vdd vss sg13g2_inv_1 $ one logic input
xen en_fll state lost_n vdd vss sg13g2_and2_1 $ en_fll is the state and not ref_lost, as in the logic
xfll vdd vss up dn en_fll ref_pfd ib_fll vc fllcp

* estimated wire loads, as in the top level
cw_smp smp vss 8f
cw_smpb smpb vss 8f
cw_div div vss 10f
cw_vctrl vc vss 30f
.ends fllcp_chain
