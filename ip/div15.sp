* div15: three div23 cells
.subckt div15 vdd vss ck o

* With every p high the chain divides by 8 + 1 + 2 + 4 = 15. The output is the last cell's
* modulus output. Each cell is clocked from the previous cell's a_bar, which rises on the edge
* where that cell samples its modulus input, so the modulus input changes about one clock
* period later, half way between two sampling edges.
x1 vdd vss ck vdd mod1 mod0 clk1 div23   $ the only cell at c2c's rate, mod0 is left open
x2 vdd vss clk1 vdd o mod1 clk2 div23
x3 vdd vss clk2 vdd vdd o clk3 div23   $ mi tied high, clk3 is left open

* estimated wire loads
cw_clk1 clk1 vss 1f
cw_clk2 clk2 vss 1f
cw_clk3 clk3 vss 0.5f
cw_mod0 mod0 vss 0.5f
cw_mod1 mod1 vss 0.5f
cw_o o vss 0.5f
.ends div15
