# cmlbuf tail units in triode

With the pair's gates biased from a plain rppd divider at 0.8 V, the tail node sat at 0.07 V and the 30 tail units carried 1.57 mA instead of 3 mA (cmlbuf bench, tt). A wider pair and a 0.95 V divider raised the tail node only to 0.2 to 0.3 V, and the unit current then moved with the corner (83 % of the reference at slow, 96 % at fast), so the amplitude spread was ±10 %.
The gate bias now comes from a replica of one pair device stacked on an rppd, which holds the tail node near 0.3 V at every corner. The units still sit below their reference's drain voltage, because the reference diode has 0.62 to 0.77 V across it and a 1.2 V buffer with a 0.35 V amplitude cannot give the tail that much.
