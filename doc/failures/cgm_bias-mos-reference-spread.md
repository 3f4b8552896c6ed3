# cgm_bias: MOS-only reference spread over the process corners

A first reference added a PTAT current in rppd to the Vgs of a diode-connected sg13_lv_nmos. At 2 uA the Vgs moved by +43 mV at ss and -41 mV at ff against tt at 27 °C, and the beta multiplier's PTAT term moved by another ±10 mV, so vref could not stay within ±3 % at the slow and fast corners. This was seen in a hand-run deck of the core alone at the slow and fast corners, and with the MOS and resistor libraries varied separately at 27 °C.

The CTAT voltage now comes from the p+/n-well junctions of PMOS devices with the well on vss, and the PTAT current from the ΔVbe of a 1:8 junction pair in a current-mode bandgap with its own amplifier. vref then moves by less than 1 % over the corners.
