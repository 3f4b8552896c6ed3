# div23 never swallowed at 3.5 GHz at the slow corner

With div2 in front, the first div23 cell runs at half the VCO frequency, 3.5 GHz at 7 GHz. Driven through an inverter from a clean 3.5 GHz pulse at the slow corner, the three-cell chain counted 14 instead of 15 (hand run). The first cell's m_bar never fell below 0.77 V, because its 0.3 um output-stage NMOS pair could not discharge it within one high phase, so mo never rose and the cell never divided by 3.

The pair was widened to 0.45 um, and the chain then counted 15 from 2.75 to 3.7 GHz at the slow corner (hand runs). Behind div2 at tt, however, the first cell swallowed twice in each output cycle at 6.0 and 6.5 GHz (32 input cycles, divider bench and hand runs). This is the failure described for the slow modulus latch: m_latch did not rise fully in the low phase after mi fell, m_dyn was half discharged, and the stronger output pair now pulled m_bar low enough to raise mo a second time. The modulus input-stage PMOS devices are now 1.5 um, and div2 and the chain count 30 at 5.5, 6.0, 6.5 and 7.0 GHz at tt and at 7.0 GHz at fast (hand runs from a driven clock).
