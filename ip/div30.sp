* div30: divide-by-30 from four div23 cells
.subckt div30 vdd vss ck o

* Program P = 1110 (first cell p = 0), so N = 16 + 8 + 4 + 2 = 30. The output is
* the last cell's modulus output, high for 14 of the 30 input cycles.
x1 vdd vss ck vss mod1 mod0 clk1 div23   $ p = 0: divides by 2, mod0 is left open
x2 vdd vss clk1 vdd mod2 mod1 clk2 div23   $ p = 1: adds 2 input cycles
x3 vdd vss clk2 vdd o mod2 clk3 div23   $ p = 1: adds 4 input cycles
x4 vdd vss clk3 vdd vdd o clk4 div23   $ p = 1: adds 8, mi tied high, clk4 is left open

* estimated wire loads
cw_clk1 clk1 vss 2f   $ estimated wire load
cw_clk2 clk2 vss 2f   $ estimated wire load
cw_clk3 clk3 vss 2f   $ estimated wire load
cw_mod1 mod1 vss 1f   $ estimated wire load
cw_mod2 mod2 vss 1f   $ estimated wire load
.ends
