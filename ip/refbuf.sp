* Reference input buffer
.subckt refbuf vdd vss ref_in smp smpb ref_pfd clk_ctl

* invert the input
* The input threshold rises with VDD against a source of fixed swing, which offsets the
* faster gates. The input ratio and the pass arm set that balance near zero at typical.
xmpa a ref_in vdd vdd sg13_lv_pmos w=8u l=0.13u ng=3 $ weak pull-up, only the non-sampling edge
xmna a ref_in vss vss sg13_lv_nmos w=20u l=0.13u ng=8 $ strong pull-down for the sampling edge, its ratio sets the supply balance

* pass the complement
xmptg b vss ref_in vdd sg13_lv_pmos w=28u l=0.13u ng=11 $ sized so smpb falls with smp rising
xmntg b vdd ref_in vss sg13_lv_nmos w=14u l=0.13u ng=6 $ sized so smpb falls with smp rising

* pull the two arms together
xmpalign1 a b vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ weak, pulls the arms together without slowing them
xmnalign1 a b vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 $ weak, pulls the arms together without slowing them
xmpalign2 b a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ weak, pulls the arms together without slowing them
xmnalign2 b a vss vss sg13_lv_nmos w=0.25u l=0.13u ng=1 $ weak, pulls the arms together without slowing them

* drive the sampler lines
xmpsmp smp a vdd vdd sg13_lv_pmos w=80u l=0.13u ng=32 $ 20 ps rise at tt into about 45 fF
xmnsmp smp a vss vss sg13_lv_nmos w=16u l=0.13u ng=6 $ small, track start is not timed
xmpsmpb smpb b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=16 $ half size, track start is not timed
xmnsmpb smpb b vss vss sg13_lv_nmos w=32u l=0.13u ng=13 $ falls with smp rising into the same load

* pull the outputs together
xmpalign3 smp smpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ weak cross-couple trims the output skew
xmnalign3 smp smpb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ weak cross-couple trims the output skew
xmpalign4 smpb smp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ weak cross-couple trims the output skew
xmnalign4 smpb smp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ weak cross-couple trims the output skew

* buffer the pfd reference from smpb
xmpref ref_pfd smpb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ one flip-flop clock, one inverter and wire
xmnref ref_pfd smpb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ one flip-flop clock, one inverter and wire
xmpclk refclk smpb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ one flip-flop clock
xmnclk refclk smpb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one flip-flop clock

* balance those gates with dummies on smp
xmprefdummy dummyref smp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ same gate as the pfd driver
xmnrefdummy dummyref smp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ same gate as the pfd driver
xmpclkdummy dummyclk smp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ same gate as the clock inverter
xmnclkdummy dummyclk smp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same gate as the clock inverter

* divide by 2 for the logic
xdiv2 divq divqn refclk divqn vdd vdd vss sg13g2_dfrbp_1 $ kit toggle flip-flop on the reference's rising edge
xmpclkbuf1 divqb divq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ isolates the flip-flop from the clock line
xmnclkbuf1 divqb divq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ isolates the flip-flop from the clock line
xmpclkbuf2 clk_ctl divqb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 $ logic clock input and wire
xmnclkbuf2 clk_ctl divqb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 $ logic clock input and wire
.ends refbuf
