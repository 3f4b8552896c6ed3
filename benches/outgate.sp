* outgate shortest output pulse with en toggled at 16 clock phases
.include ../ip/cgm_bias.sp
.include ../ip/cmlbuf.sp
.include ../ip/outgate.sp

.param vdd=1.2
.param fin=6e9
.param tck={1/fin}
.param tstep={tck/200}
* en period of 8 clock cycles plus 1/16 cycle, so each en edge lands 1/16 cycle later than the one before
.param pen={8*tck + tck/16}
.options method=trap

* supplies, the gate on its own supply for its current
vdd vdd 0 {vdd}
vgate vddg 0 {vdd}
vss vss 0 0

* bias block on its own supply, its pump lines loaded as the pumps load them
vbias vddbias 0 {vdd}
xbias vddbias vss vddbias ib_sscp ib_fll ib vref vvar vbn cgm_bias
xrsscp ib_sscp vss vss rppd w=0.5u l=40u b=0
xrfll ib_fll vss vss rppd w=0.5u l=40u b=0

* tank stand-in: 0.45 V peak about 0.45 V behind 50 ohm and 100 fF
vtp tanksp 0 sin(0.45 0.45 {fin} 0 0 0)
vtn tanksn 0 sin(0.45 0.45 {fin} 0 0 180)
rtp tanksp tankp 50
rtn tanksn tankn 50
ctp tankp 0 100f
ctn tankn 0 100f

* en from the logic: 30 ps edges through 100 ohm
ven ensrc 0 pulse(0 {vdd} 1.5n 30p 30p {pen/2 - 30p} {pen})
ren ensrc en 100

* buffer A, the gate, and the PHY clock input
xbuf vdd vss tankp tankn ckp ckn ib cmlbuf
xgate vddg vss ckp ckn en clk_out_p clk_out_n ib outgate
cphyp clk_out_p 0 100f
cphyn clk_out_n 0 100f

.tran {tstep} 23.5n 0 {tstep}

.control
save all
save @n.xgate.xtb.nsg13_lv_nmos[vds] @n.xgate.xtb.nsg13_lv_nmos[vdss]
save @n.xgate.xt1.nsg13_lv_nmos[vds] @n.xgate.xt1.nsg13_lv_nmos[vdss]
save @n.xgate.xt2.nsg13_lv_nmos[vds] @n.xgate.xt2.nsg13_lv_nmos[vdss]
save @n.xgate.xt3.nsg13_lv_nmos[vds] @n.xgate.xt3.nsg13_lv_nmos[vdss]
save @n.xgate.xta.nsg13_lv_nmos[vds] @n.xgate.xta.nsg13_lv_nmos[vdss]
save @n.xgate.xtk.nsg13_lv_nmos[vds] @n.xgate.xtk.nsg13_lv_nmos[vdss]
save @n.xbuf.xmtail.nsg13_lv_nmos[vds] @n.xbuf.xmtail.nsg13_lv_nmos[vdss]
run
meas tran igate avg i(vgate) from=1.5n to=23.5n
meas tran swing pp v(clk_out_p) from=1.5n to=23.5n
let gate_ma = -igate * 1e3
echo supply_ma = $&gate_ma
echo swing_pp_v = $&swing

* tail headroom of every tail of the gate and of buffer A, from each device's own Vds and Vdsat
let tail_headroom_mv = 1e4
let margin = @n.xgate.xtb.nsg13_lv_nmos[vds] - @n.xgate.xtb.nsg13_lv_nmos[vdss]
meas tran least_xtb min margin from=1.5n to=23.5n
let least_mv = least_xtb * 1e3
echo headroom_xtb_mv = $&least_mv
if least_mv < tail_headroom_mv
  let tail_headroom_mv = least_mv
end
let margin = @n.xgate.xt1.nsg13_lv_nmos[vds] - @n.xgate.xt1.nsg13_lv_nmos[vdss]
meas tran least_xt1 min margin from=1.5n to=23.5n
let least_mv = least_xt1 * 1e3
echo headroom_xt1_mv = $&least_mv
if least_mv < tail_headroom_mv
  let tail_headroom_mv = least_mv
end
let margin = @n.xgate.xt2.nsg13_lv_nmos[vds] - @n.xgate.xt2.nsg13_lv_nmos[vdss]
meas tran least_xt2 min margin from=1.5n to=23.5n
let least_mv = least_xt2 * 1e3
echo headroom_xt2_mv = $&least_mv
if least_mv < tail_headroom_mv
  let tail_headroom_mv = least_mv
end
let margin = @n.xgate.xt3.nsg13_lv_nmos[vds] - @n.xgate.xt3.nsg13_lv_nmos[vdss]
meas tran least_xt3 min margin from=1.5n to=23.5n
let least_mv = least_xt3 * 1e3
echo headroom_xt3_mv = $&least_mv
if least_mv < tail_headroom_mv
  let tail_headroom_mv = least_mv
end
let margin = @n.xgate.xta.nsg13_lv_nmos[vds] - @n.xgate.xta.nsg13_lv_nmos[vdss]
meas tran least_xta min margin from=1.5n to=23.5n
let least_mv = least_xta * 1e3
echo headroom_xta_mv = $&least_mv
if least_mv < tail_headroom_mv
  let tail_headroom_mv = least_mv
end
let margin = @n.xgate.xtk.nsg13_lv_nmos[vds] - @n.xgate.xtk.nsg13_lv_nmos[vdss]
meas tran least_xtk min margin from=1.5n to=23.5n
let least_mv = least_xtk * 1e3
echo headroom_xtk_mv = $&least_mv
if least_mv < tail_headroom_mv
  let tail_headroom_mv = least_mv
end
let margin = @n.xbuf.xmtail.nsg13_lv_nmos[vds] - @n.xbuf.xmtail.nsg13_lv_nmos[vdss]
meas tran least_xmtail min margin from=1.5n to=23.5n
let least_mv = least_xmtail * 1e3
echo headroom_xmtail_mv = $&least_mv
if least_mv < tail_headroom_mv
  let tail_headroom_mv = least_mv
end
echo tail_headroom_mv = $&tail_headroom_mv

* count the zero crossings of the differential output after the first en edge
linearize v(clk_out_p) v(clk_out_n)
let vd = v(clk_out_p) - v(clk_out_n)
let n = length(vd)
let pos = vd gt 0
let flips = abs(pos[1,n-1] - pos[0,n-2]) * (time[1,n-1] gt 1.5n)
let ncross = mean(flips) * (n - 1)
echo crossings = $&ncross

* shortest interval between neighbouring crossings, output high or low
let k = 1
let tprev = 0
let shortest = 1
while k le ncross
  meas tran tcross when vd=0 cross=$&k from=1.5n
  if k > 1
    let gap = tcross - tprev
    if gap < shortest
      let shortest = gap
    end
  end
  let tprev = tcross
  let k = k + 1
end
let min_pulse_ps = shortest * 1e12
echo min_pulse_ps = $&min_pulse_ps
rusage totalcputime
.endc
.end
