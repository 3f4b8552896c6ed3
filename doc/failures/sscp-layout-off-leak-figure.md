# sscp layout: the off-leak figure reads wiring, not leakage

On the extracted pump, the pdcp_linear bench at tt reads an off leak of 735 pA (commit 6541fb6) and 445 pA (commit 64f9c66), against 2.3 pA on the schematic. This is well within the 5000 pA limit, but it is not leakage. The leakage deck of commit 6541fb6 gives 1.1 pA at its operating point with vctrl at 0.3 V and 0.08 pA at 0.7 V. The figure is the mean current over one reference period while the sampler keeps switching, and the hold nodes are still settling (hn rises from 0.85 V to 0.93 V across the window). That settling moves nom, the sink cascode's source, by about 1.3 mV over the window. The 1.39 fF of wiring between nom and vctrl carries that change into vctrl.

Probing each wiring capacitor on vctrl in a copy of the leakage deck confirmed this on the extraction of commit 6541fb6. Of the 738 pA through all twelve capacitors on vctrl, the nom capacitor carried 777 pA and the other eleven -39 pA together, and the three devices on vctrl carried under 2 pA each. The figure therefore scales with the settling of the bench rather than with any path from vctrl.
