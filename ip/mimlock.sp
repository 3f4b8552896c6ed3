* mimlock top level
.subckt mimlock vdd vss ref_in clk_out_p clk_out_n band0 band1 band2 band3 tail0 tail1 tail2
+ en en_div preset en_fll en_ss en_out ldo_ok amp_ok near clk_ctl clk_wd cnt

* bias and supply
xbias vdd vss en ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias
xldo vdd vss vref en vddvco ldo_ok ldo

* oscillator
xvco vddvco_core vss tankp tankn lp ln vctrl vvar vbn band0 band1 band2 band3 tail0 tail1 tail2 vco_core
xcoil lp ln vss coil
xpeak vddvco_core vss vdd tankp tankn vref amp_ok peakdet

* output path
xbufa vdd vss tankp tankn outa_p outa_n ib_cml cmlbuf
xgate vdd vss outa_p outa_n en_out clk_out_p clk_out_n ib_cml outgate

* sampling loop
xbufb vdd vss tankp tankn bufp bufn ib_cml cmlbuf
xref vdd vss ref_in smp smpb ref_pfd clk_ctl refbuf
xsspd vdd vss bufp bufn smp smpb hp hn sspd
xpump_on pump_on smp en_ss vdd vss sg13g2_and2_1
xsscp vdd vss hp hn pump_on ib_sscp vctrl sscp
xlpf vdd vss vctrl vref preset lpf

* helper loop and dividers
xbufc vdd vss tankp tankn bufcp bufcn ib_cml cmlbuf
xd2 vdd vss bufcp bufcn en_div ib_cml halfp halfn div2cml
xc2c vdd vss halfp halfn en_div ck c2c
xdiv vdd vss ck div_pfd div15
xdiv4 vdd vss div_pfd clk_wd cnt div4
xpfd vdd vss ref_pfd div_pfd up dn near pfd
xfll vdd vss up dn en_fll ref_pfd ib_fll vctrl fllcp

* estimated wire loads; the sampler and pump abut on hp and hn, whose wiring comes from their extraction
cw_vctrl vctrl vss 30f
cw_bufp bufp vss 10f
cw_bufn bufn vss 10f
cw_smp smp vss 8f
cw_smpb smpb vss 8f
cw_vref vref vss 20f
cw_div div_pfd vss 10f
cw_bufcp bufcp vss 5f
cw_bufcn bufcn vss 5f
cw_halfp halfp vss 2f
cw_halfn halfn vss 2f
cw_ck ck vss 2f
cw_vvar vvar vss 10f

* regulator to oscillator route, estimated wire load
rw_vddvco vddvco vddvco_core 0.2
cw_vddvco vddvco_core vss 40f
.ends mimlock
