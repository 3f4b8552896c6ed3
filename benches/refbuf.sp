Reference buffer edges, skew and supply sensitivity
.include ../ip/refbuf.sp

.param vdd=1.2
.param dv=0
.param period=5n
.param edge=80p
.param vsampler=0.85
.options method=trap

* move the block supply by dv and keep the source at the nominal swing
* Delay runs from the source's mid-point to smp at half the block supply, so the pin's
* loading by the buffer is part of the delay.
vdd vdd 0 {vdd+dv}
vss vss 0 0
vsrc refsrc vss pulse(0 {vdd} 1n {edge} {edge} {period/2-edge} {period})
rsrc refsrc ref_in 100

* device under test
xdut vdd vss ref_in smp smpb ref_pfd clk_ctl refbuf

* load smp with four sampler gates (sources at VDD - A), the pump enable and wire
vsamp samp vss {vsampler}
xsmp1 samp smp samp vdd sg13_lv_pmos w=3u l=0.13u
xsmp2 samp smp samp vdd sg13_lv_pmos w=3u l=0.13u
xsmp3 samp smp samp vdd sg13_lv_pmos w=3u l=0.13u
xsmp4 samp smp samp vdd sg13_lv_pmos w=3u l=0.13u
xpumpen vss smp vss vss sg13_lv_nmos w=2u l=0.13u
cwsmp smp vss 15f

* load smpb with four dummy sampler gates and wire
xsmpb1 samp smpb samp vdd sg13_lv_pmos w=3u l=0.13u
xsmpb2 samp smpb samp vdd sg13_lv_pmos w=3u l=0.13u
xsmpb3 samp smpb samp vdd sg13_lv_pmos w=3u l=0.13u
xsmpb4 samp smpb samp vdd sg13_lv_pmos w=3u l=0.13u
cwsmpb smpb vss 15f

* load ref_pfd with the pfd's input and clk_ctl with a logic flip-flop
xpfdff pfdq pfdqn ref_pfd vdd vdd vdd vss sg13g2_dfrbp_1
xpfdinv pfdrefn ref_pfd vdd vss sg13g2_inv_1
xlogicff logq logqn clk_ctl logqn vdd vdd vss sg13g2_dfrbp_1

.control
  foreach step -0.05 0 0.05
    echo running supply step $step
    alterparam dv = $step
    reset
    if $step = 0
      tran 1p 24n 0 4p
    else
      tran 1p 12n 0 4p
    end
    meas tran vref avg v(refsrc) from=1n to=11n
    meas tran vsup avg v(vdd) from=1n to=11n
    meas tran tin when v(refsrc)=vref rise=2
    meas tran tsmp when v(smp)=vsup/2 rise=2
    let delay = (tsmp - tin) * 1e12
    if $step < 0
      set low = "$&delay"
    end
    if $step > 0
      set high = "$&delay"
    end
    if $step = 0
      meas tran r10 when v(smp)=0.1*vsup rise=2
      meas tran r90 when v(smp)=0.9*vsup rise=2
      meas tran tsmpb when v(smpb)=vsup/2 fall=2
      meas tran tsmpmid when v(smp)=vsup/2 rise=2
      meas tran c1 when v(clk_ctl)=vsup/2 rise=1
      meas tran c2 when v(clk_ctl)=vsup/2 rise=2
      let smp_rise_ps = (r90 - r10) * 1e12
      let skew_ps = (tsmpmid - tsmpb) * 1e12
      let clk_ctl_mhz = 1e-6 / (c2 - c1)
      echo smp_rise_ps = $&smp_rise_ps
      echo skew_ps = $&skew_ps
      echo delay_ps = $&delay
      echo clk_ctl_mhz = $&clk_ctl_mhz
    end
  end
  echo delay_low_ps = $low
  echo delay_high_ps = $high
  let delay_per_v = ($high - $low) / 0.1
  echo delay_per_v = $&delay_per_v
.endc
.end
