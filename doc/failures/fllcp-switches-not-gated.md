# fllcp moved vctrl while disabled

In the whole loop deck at the typical corner, with the pumps disabled, vctrl stepped by about
20 mV a few hundred picoseconds after each long PFD pulse. The same deck without fllcp did not
step, and neither did fllcp alone driven by ideal pulses. The enable cut only the bias lines, so
a PFD pulse still closed an output switch onto the pump's cascode node, whose charge then
reached vctrl. The first gate of each switch driver is now a NAND of the pulse and en, so
neither output switch can close while the pump is disabled. After the change the same deck
shows no step.
