# div30 counted 32 at 5.5 GHz with a slow modulus latch

With the modulus flip-flop's input stage at 0.5 um PMOS, the div30 testbench counted 32 instead of 30 at the typical corner and 5.5 GHz. After mi fell, m_latch in the second cell could not rise within one low phase of that cell's clock, so the next clock edge half-discharged m_dyn and m_bar settled near 0.5 V. mo then went high for a second time in the same division cycle and the second cell swallowed twice.

The input-stage PMOS devices were widened to 1 um, the precharged stage to 0.8 um and the output-stage PMOS to 0.8 um. The chain then counted 30 at 5.5 and 7.0 GHz at the typical and fast corners.
