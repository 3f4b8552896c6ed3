# cmlbuf amplitude below 0.35 V

The loaded amplitude stops near 0.31 V at 6 GHz (cmlbuf bench, tt, with the sspd samplers, c2c and a div23 cell as load). Raising the load resistor from 300 to 400 ohm or the tail from 30 to 40 units changed it by less than 0.015 V.
The pair is only partly switched. With the tank load held to 25 fF per side, the coupling capacitor and the pair's gate divide the 0.45 V tank swing down to about 0.3 V at the gate, and a pair wide enough for 3 mA needs more than that to steer fully. The output pole with about 60 fF per side takes the rest. The amplitude therefore still depends on device gm: it moves from 0.285 V at 105 C to 0.321 V at -20 C. This is not fixed. A larger tank load, or a preamplifier with its own current, would be needed.
