# vco_core: varactor gain fell off above vctrl 0.5 V

The first varactor slices had the gate coupled from one tank side and the channel tied to vctrl, with gate biases from a ladder on vddvco. An inversion-mode NMOS only turns on when the gate bias exceeds vctrl by about 0.45 V, and the highest bias available is vddvco (0.95 V), so every slice switched below vctrl 0.5 V. The vco_core testbench at the typical corner showed K_VCO dropping from 280 MHz/V at vctrl 0.45 V to 150 MHz/V at 0.85 V, and no ladder setting could flatten it.

The slices now sit across the tank: the gate is coupled from one side and the channel from the other side through cap_cmim, with the channel biased at vctrl through rppd. Each slice then sees the full differential swing, which spreads its capacitance step over about 0.9 V of vctrl. The same testbench gives 444 and 419 MHz/V over vctrl 0.3-0.5 V and 0.5-0.7 V at the band nearest 6 GHz.
