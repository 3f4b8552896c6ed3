# vco_start_margin: start-up margin at the worst crossing

The plan sizes the cross-coupled pair for 1.5 to 2 times the start-up margin at ss, -20 C and
105 C, with vddvco 3 % low (0.97 V). The margin here is the pair's negative conductance over
the tank loss at the balanced DC point of band 0 at vctrl 0.2 V, the lowest frequency. Both
come from AC runs by hand of the core with its coil, both buffers and the peak detector, an
ideal 0.97 V supply and 0.9 V vvar, the loss with the pair's cross-coupling cut.

| attempt | pair | ss, -20 C | ss, 105 C | tt | band 0 resonance at tt |
|---|---|---|---|---|---|
| 1 | 116 um NMOS and 162 um PMOS, 0.13 um | 0.38 | 1.20 | 1.62 | 5.42 GHz |
| 2 | both pairs at 0.25 um, 116 um and 240 um | 1.12 | 1.55 | 2.10 | 5.14 GHz |
| 3 | NMOS 80 um at 0.25 um, PMOS 320 um at 0.13 um | 0.98 | 1.69 | 2.36 | 5.20 GHz |
| 4 | NMOS 64 um at 0.25 um, PMOS 190 um at 0.13 um (built) | 0.75 | 1.34 | 1.87 | 5.86 GHz |

At ss and -20 C both pairs run in weak inversion on 0.97 V, and the coil's own loss is about
four fifths of the tank loss at the lowest band, so cutting bank and varactor loss does not
help. Margin then grows only with device width, whose capacitance pulls the whole range down
(band 0 resonance at 5.14-5.20 GHz in attempts 2 and 3 against 5.42 GHz in attempt 1, with the
same bank and varactors). The target is out of reach with this coil and a voltage-biased core on 1.0 V;
the built pair reaches 1.34 at ss and 105 C and does not start at ss and -20 C on the lower
bands. Attempt 4 was run with the buffers' later, larger input capacitors, and its
bank and varactors were resized; the first three used the earlier buffers.

## AC-coupled core

With the cross-coupled gates AC-coupled, each pair takes its own gate bias and the stack no longer
limits the overdrive. The margin below is estimated from transients by hand: the growth rate of the
envelope from a 3 mV kick (amplitudes 4-80 mV), against the decay rate of the same tank with both
pairs held off (gate bias lines tied to the rails), as one plus their ratio. The decks hold cgm_bias
on VDD, an ideal 0.97 V vddvco, the coil, three buffers and the peak detector, vctrl 0.2 V and tail
code 0, the code the trim picks.

| attempt | what was tried | ss, 105 C, band 0 | ss, -20 C, band 0 | run |
|---|---|---|---|---|
| 5 | AC-coupled pairs, 0.6 and 0.87 pF coupling, tail code 0 at 1.8 mA at ss, 105 C | 1.10 | 1.37 | hand deck, commit 2c038eb |
| 6 | tail code 0 raised to about 2.6 mA | 1.28 | 1.62 | hand deck |
| 7 | 1.0 and 1.35 pF coupling, 5 kohm gate bias, code 0 near 3.1 mA (commit 816c995) | 1.50 | 1.90 | hand deck |

On attempt 7 band 15 at ss, 105 C gives 1.86. The decay rate with the pairs off was -3.16e9/s at
ss, 105 C and -3.13e9/s at ss, -20 C, against -1.84e9/s for the coil alone. A quarter of the
replica current taken from the constant-gm core raised the hot margin of attempt 5 to 1.44, but cost
the supply rejection of vbn (see the failure note on vbn supply rejection) and was dropped.
