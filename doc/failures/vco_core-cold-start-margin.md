# vco_core: start-up margin below one at ss and -20 C

At ss, -20 C and vddvco 3 % low (0.97 V), the 116 um and 162 um pair had a small-signal start-up margin of 0.38 at band 0 and vctrl 0.2 V, so the oscillator would not start there. The margin is the pair's negative conductance over the tank loss at the balanced DC point, both taken from AC runs by hand (coil, both buffers and the peak detector in place, ideal 0.97 V supply and 0.9 V vvar), the loss with the pair's cross-coupling cut. The same runs gave 1.20 at ss and 105 C and 1.62 at tt.

At that corner the NMOS and PMOS thresholds of 0.13 um devices add up to more than the 0.97 V stack, so both pairs run in weak inversion at 0.18 mA a side. The coil alone accounts for about 3.3 mS of the 4.2 mS differential loss at 5.3 GHz, so cutting bank and varactor loss cannot close the gap.

The NMOS pair now uses 0.25 um, where the kit's threshold is lower (a 10 um device at Vgs 0.5 V carries 57 uA at 0.25 um and 10 uA at 0.13 um at ss and -20 C), and the pair is sized 64 um and 190 um. With the design as built the same runs give 0.75 at ss and -20 C, 1.34 at ss and 105 C and 1.87 at tt, and 1.13 at ss and -20 C on band 15 at vctrl 0.8 V, where the coil's loss is lower. Wider pairs raise it only slowly (80 um and 320 um gave 0.98) while their capacitance pulls the whole range down and raises the pushing. This is not fixed: at ss and -20 C the lower bands do not start.
