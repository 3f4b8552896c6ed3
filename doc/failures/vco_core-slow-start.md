# vco_core: no start-up at band 0 and low vctrl on the slow corner

With the full capacitor bank switched in and vctrl at 0.2 V, the tank impedance at resonance stayed positive (+9.2 kohm) at the slow corner, so the oscillator decayed after the kick in the vco_core testbench. The bank switches are driven from vddvco (0.95 V), so their on-resistance at ss and 105 C set a bank Q near 15, and the varactors in inversion added their own loss.

The bank switches were widened by 1.67 times (20 um for bit 0) and the NMOS pair to 116 um. The small-signal tank impedance at that corner is now negative (about -5 kohm), so the oscillator starts, but slowly. This is the smallest start-up margin of the design.

The lowest tail code (1.3 mA at the typical corner) does not start within 14 ns at the slow corner (band 10, vctrl 0.5 V), and band 0 at vctrl 0.2 and 0.3 V reaches only 0.24 V of differential amplitude by 14 ns there. The amplitude trim will skip tail code 0 at the slow corner because amp_ok stays low.
