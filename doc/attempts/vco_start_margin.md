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
