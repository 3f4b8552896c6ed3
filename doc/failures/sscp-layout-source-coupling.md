# sscp layout: the replica drain coupled into the pair's source

With the wiring at 396 fF (commit 6541fb6), the pdcp_linear bench at tt on the extracted pump read an offset of 62.5 mV and a transconductance of 6.17 uS, against 13.8 mV and 6.43 uS on the schematic. The extracted netlist without any wiring capacitance gave 7.2 mV and 6.44 uS, and with only the capacitance on sp, sn, dp, dn, rp and rn it gave 68.7 mV, so the error came from the source side of the pair. The largest term was 8.6 fF from rp to sp, against 0.7 fF from rn to sn. The rp track and trunk ran beside the sp track and trunk for most of the bias row.

The replica drain swings at every enable edge. The likely mechanism, not simulated apart, is that the charge coupled into sp at the rising edge reaches vctrl while the charge at the falling edge goes into the dump path, so the two do not cancel and appear as an offset.

The fix leaves a free track and 2.5 um of trunk spacing beside hp, hn, sp and sn, orders the tracks below the bias and steering rows so that quiet nets (vss, vdd, ib, vcp, nr) stand either side of sp and sn, and mirrors the bias row and the switches about the centre. The rp to sp coupling fell to 0.19 fF and sp to sn across the resistor from 7.0 fF to 0.33 fF. The same bench then read 12.0 mV and 6.28 uS (commit 64f9c66, `signoff sim signoff/dev_models.toml pdcp_linear --corner tt` with the drawn pump as a `[[cell]]` layout).
