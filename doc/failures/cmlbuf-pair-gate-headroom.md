# cmlbuf: gate bias too low for the pair at 1.5 mA a side

With the gates taken from 0.71 of the output common mode, the 16 um pair needed about 0.82 V of gate-source voltage for 1.5 mA. The tail node sat at 0.06 V and the buffer carried 1.34 mA instead of 3 mA (sspd bench from cmlbuf B, tt, hand run). The pair is now 32 um, the gate bias is 0.97 of the output common mode, and the tail units copy a local diode of W/L 32 instead of the bias block's W/L 4 diode, so they stay saturated down to about 0.1 V.

The conducting device still enters triode at each peak. Its drain falls to about 0.43 V while its gate rises to about 1.05 V, and no gate level keeps it in saturation there and still leaves the tail any headroom on a 1.2 V supply with 0.35 V of single-ended swing. The tail current therefore sets the amplitude, and the row on the held amplitude shows how far that holds over corners.
