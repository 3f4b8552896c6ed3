# fllcp: down current collapses at 0.3 V at slow

With the first cascoded pump, the fllcp bench at slow gave 245 uA down against 268 uA up at vctrl 0.3 V (9 %). The 5 um NMOS output switch dropped 80 mV at 105 C and pushed the cascode out of saturation. The NMOS switches are now 15 um, the cascodes twice as wide and the reference resistor 10 kohm instead of 15 kohm. The PMOS switches were widened from 12 to 36 um for the same reason at vctrl 0.7 V, where they dropped 150 mV at slow. The worst mismatch at slow is now 2.7 %.
