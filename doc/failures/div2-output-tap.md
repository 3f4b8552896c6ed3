# div2 output clock narrowed by its buffer

div2 first buffered q_bar through two inverters. q_bar rises late in one high phase and falls early in the next, so it is high for about a third of the period, and the buffer shaped it differently at each frequency. In the divider deck at tt clk1 was high for 68 % of its period with 130 ps edges at 7 GHz, and the first div23 cell missed its swallow (27.99 at 7 GHz, divider bench, tt). At 5.5 GHz the slow edges made that cell swallow twice (32 input cycles, hand run). A third inverter sharpened the edges but narrowed the pulse to 31 % at 7 GHz, and the chain counted 34.

The buffer now takes latch, which changes in the low phases only, through three tapered inverters. clk1 is high for 52 to 63 % of its period with full swing, and the chain counts 30 at 5.5 and 7.0 GHz at tt and fast (hand runs with cmlbuf B and c2c).
