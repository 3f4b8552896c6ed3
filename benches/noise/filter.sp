* loop filter out of preset, and the coil alone

vdd vdd 0 dc @vdd@ ac 1
xbias vdd 0 vdd ib_sscp ib_fll ib_cml vref vvar vbn cgm_bias

* vctrl held through 1 Gohm, noiseless
xlpf vdd 0 vctrl vref 0 lpf
rhold vctrl hold 1g noisy=0
vhold hold 0 @vctrl@

* coil ends held through noiseless 1 ohm probes
xcoil coilp coiln 0 coil
rcoilp coilp coil_fp 1 noisy=0
rcoiln coiln coil_fn 1 noisy=0
vcoilp coil_fp 0 0
vcoiln coil_fn 0 0

.control
op
@analyses@
.endc
.end
