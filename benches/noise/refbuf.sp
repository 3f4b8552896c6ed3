* reference buffer at its sampling edge

* Allow gmin stepping again: without it the DC sweep's first point, flip-flops and all, failed
* to converge at the fast corner.
.options gminsteps=20

vdd vdd 0 @vdd@

* Drive the input through the source's 100 ohm with 80 ps edges. The resistor is noiseless
* because the source's own noise is counted as the reference's phase noise.
vrefin ref_src 0 dc 0 ac 1 pulse(0 @vdd@ 0.5n 80p 80p 2.42n 5n)
rrefin ref_src ref_in 100 noisy=0
xref vdd 0 ref_in smp smpb ref_pfd clk_ctl refbuf

* samplers and phase detector on the outputs
vbuf buf 0 dc @vbuf@
xsspd vdd 0 buf buf smp smpb hp hn sspd
rhp hp buf 1g noisy=0
rhn hn buf 1g noisy=0
vdiv div 0 0
xpfd vdd 0 ref_pfd div up dn near pfd
cclk clk_ctl 0 5f   $ estimated load: logic clock input and wire

.control
* sampling edge
tran 2p 0.9n 0 2p
wrdata edge.dat v(smp)

* input level that puts smp at mid-supply, then the noise there
dc vrefin 0 @vdd@ 0.02
meas dc coarse when v(smp)=@half@ rise=1
let low = coarse - 0.02
let high = coarse + 0.02
set low = "$&low"
set high = "$&high"
dc vrefin $low $high 0.001
meas dc threshold when v(smp)=@half@ rise=1
set level = "$&threshold"
alter vrefin dc=$level
op
print v(smp)
noise v(smp) vrefin dec 10 1meg 1t
setplot previous
wrdata refbuf_noise.dat onoise_spectrum
.endc
.end
