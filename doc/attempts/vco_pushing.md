# vco_pushing: supply pushing at the lock code

The row asks for at most 150 MHz/V of pushing at the lock code, so that pushing times the
regulator's output noise (about 50 nV/rtHz) stays under 20 Hz/rtHz. The core is biased by its
supply, so its swing follows vddvco at about 1.2 V/V, and with the swing the large-signal
capacitance of the cross-coupled devices. Every attempt below left the frequency falling with
the supply.

| attempt | what was tried | pushing | run |
|---|---|---|---|
| 1 | varactor gates moved from the vddvco ladder to a fixed 1.05 V, old 116 um and 162 um core | -765 MHz/V at 5.84 GHz | hand run of the core with coil, both buffers and the peak detector, ideal 1.00 V ±20 mV supply, tt, band 8, vctrl 0.5 V |
| 2 | core scaled to 0.7 and 1.3 times its width, varactors removed to isolate the core | -922 MHz/V at 7.33 GHz and -1161 MHz/V at 5.94 GHz (-1080 MHz/V at 1.0 times) | same hand run |
| 3 | longer pair devices (0.2 um) and a 0.6 times tail resistor, varactors removed | -1058 and -987 MHz/V | same hand run |
| 4 | design as built: 64 um NMOS at 0.25 um, 190 um PMOS, smaller bank switches | -744, -648 and -945 MHz/V at tt, slow and fast, near 6.0 GHz | vco bench through signoff sim at each corner, lock code, regulator and bias block in place, ±20 mV series step |

Normalised to the tank's frequency (pushing over f cubed), the core's share grows with its
width, and no tail or length change lowered it by more than 10 %. The width cannot shrink,
because the start-up margin at ss is already short (see
`doc/failures/vco_core-cold-start-margin.md`). By hand estimate, cancelling about 0.6 GHz/V
would need a supply-driven capacitance swing about twice the tuning varactor's, which the
range cannot afford. The row stays unmet: -945 MHz/V at fast is its worst corner (-744 at tt, -648 at slow).
