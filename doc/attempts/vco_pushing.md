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

## AC-coupled core

The AC-coupled core holds the tank's common mode with its own loop, so the swing no longer follows
vddvco one for one, and the sign of the pushing turned. Its frequency still rises with vddvco,
mostly because the PMOS pair spends less of each cycle in triode as its source-drain headroom grows.

| attempt | what was tried | pushing | run |
|---|---|---|---|
| 5 | AC-coupled core, every varactor gate on vvar | +223.1 (tail 0, varactors 5.24 um), +299.5 (tail 0, 4.7 um) MHz/V at tt | vco bench at tt, commits after 2c038eb and 816c995 |
| 6 | a 104 kohm resistor from the sensed common mode to vddvco in place of the level-shift current, so the tank's common mode falls as vddvco rises | +261 MHz/V against +297 without it | hand deck at tt, ideal vddvco 0.98 and 1.02 V, band 10, vctrl 0.5 V, tail 0 |
| 7 | gates of six of the eight varactor slices biased from 0.88 of vddvco through an rppd divider | +42.3 MHz/V at tt | vco bench at tt, commit b8e9d15 |

Attempt 7 is built. The divided slices pull the frequency down as vddvco rises, by about
0.75 of K_VCO times 0.88, against the core's own rise. Four of the eight slices gave +121 MHz/V in
the hand deck of attempt 6.
