# cmlbuf: local PMOS mirror starved at the slow corner

The first local re-mirror used an 8 um/1 um PMOS diode at 100 uA. At ss, 1.14 V and 105 C it
needed 0.88 V of source-gate voltage, so the NMOS copy of the ib line sat at 0.26 V of drain
voltage and passed 71 uA against the bias block's 90 uA, and the tail carried 1.8 mA instead of
2.7 mA (operating point of buffer B on cgm_bias with the samplers, hand deck at slow). The PMOS
diode and its two outputs are now 64 um/1 um, which leaves the NMOS copy 0.58 V of drain voltage
and copies within 3 %.
