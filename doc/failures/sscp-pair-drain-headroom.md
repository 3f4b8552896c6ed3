# sscp: pair left saturation above 40 mV of input

In the first pump the PMOS mirror diodes (l = 2 um) sat 0.56 V below the supply and the steering switch dropped more, so the pair drains were near 0.58 V while the sources followed the inputs up. Gm collapsed for hp - hn above 40 mV (dc sweep of the pump alone, tt). The mirror devices were shortened to l = 0.5 um for a lower source-gate drop and the pair was made long and narrow so that its sources sit lower. The pump is now linear within 2 % to 0.3 V in the pdcp_linear bench at tt.
