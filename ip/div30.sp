* div30: divide-by-2 and three div23 cells
.subckt div30 vdd vss ck o

* The first stage divides by 2 and the div23 chain by 15 (P = 111), so N = 2 x 15 = 30.
* The output is the last cell's modulus output, high for 4 of the 15 cycles of clk1.
* Each cell is clocked from the previous cell's a_bar, which rises on the edge where that cell
* samples its modulus input. The modulus input then changes about one clock period later, half
* way between two sampling edges.
x1 vdd vss ck clk1 div2   $ the only stage at the VCO frequency
x2 vdd vss clk1 vdd mod2 mod1 clk2 div23   $ p = 1: adds 1 cycle of clk1, mod1 is left open
x3 vdd vss clk2 vdd o mod2 clk3 div23   $ p = 1: adds 2 cycles of clk1
x4 vdd vss clk3 vdd vdd o clk4 div23   $ p = 1: adds 4, mi tied high, clk4 is left open

* estimated wire loads
cw_clk1 clk1 vss 2f   $ estimated wire load
cw_clk2 clk2 vss 2f   $ estimated wire load
cw_clk3 clk3 vss 2f   $ estimated wire load
cw_mod1 mod1 vss 1f   $ estimated wire load
cw_mod2 mod2 vss 1f   $ estimated wire load
.ends
