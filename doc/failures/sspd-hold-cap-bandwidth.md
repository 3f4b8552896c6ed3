# sspd: a 50 fF hold capacitor halves the sampled amplitude

With 50 fF of cap_cmim on each hold node and a PMOS or transmission-gate switch driven from the buffer's 250 ohm, the track bandwidth was 3.7 GHz and only 0.53 of the 6 GHz amplitude reached the hold node (AC of the sspd bench's tracking state, tt). The PMOS switch has about 4 kohm per micron of width at the 0.85 V common mode, so any switch wide enough to matter adds as much junction capacitance as it removes resistance. The hold capacitor was cut to 10 fF (about 28 fF on the node with the switches), which gives 6.3 GHz and a held gain of 0.66 at tt.

The 15 GHz target cannot be reached with this switch and source resistance. The sspd bench gives 4.7, 6.3 and 7.7 GHz and a held gain of 0.54, 0.66 and 0.75 at slow, tt and fast, so the phase detector gain moves by -17 % and +12 % around tt from the sampler alone. Wider switches (12 um and 16 um) lowered the gain at tt and fast without raising it at slow.
