# peakdet: threshold at 1.2 V pp with the rectifier biased low

The first detector biased the rectifier gates at two thirds of vth and the replica at vth. The rectifier source then sat at about 20 mV, where its current sink had no headroom, so the hold node rose only 0.3 V per volt of swing and amp_ok stayed low up to 1.2 V pp in the peakdet testbench at the typical corner.

The rectifier gates are now biased at vth itself (0.58 V through the buffer) and the replica at 1.17 times vth, set by a rhigh divider on the buffer output. The hold node then idles near 0.2 V, and the threshold reads 0.80 V pp at the typical corner.
