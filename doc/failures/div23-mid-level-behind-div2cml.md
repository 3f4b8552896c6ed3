# div23 nodes at mid-level at 3.5 GHz at the slow corner

In the first run of the whole chain at the slow corner, div15 counted 15 in every period, but its first cell missed divider_mid_level at a 7 GHz oscillator. Its modulus output stage pulled m_bar down to only 0.36 to 0.56 V within a high phase of ck, so m_bar spent 94.6 % of a clock period between 25 and 75 % of VDD and mo reached only 0.9 V (hand run of the divider bench at slow, 7 GHz). The same stage limited div15 to 3.725 GHz from a clean clock at slow (div15 bench, hand run), short of 3.9 GHz.

The modulus output stack was widened from 0.45 to 0.8 um, its precharged stage from 0.8 to 1.2 um and its precharge PMOS from 0.5 to 0.8 um. div15 then counted 15 to 4.1 GHz at slow and at ss and -20 C, but the first cell's a_bar now dipped to 0.49 V for 86 ps at each swallow (30.2 % of a period), because a_dyn discharged slowly through the swallow branch. Widening both discharge branches to 1.6 um and their shared clocked foot to 2 um brought the worst node to 18.7 % (m_bar) at slow and 16.7 % at ss and -20 C, with the count at 30.014 and 30.012 (hand runs at 7 GHz). The divider rows were then met at tt, slow and fast (signoff sim at commit f5bb60b).
