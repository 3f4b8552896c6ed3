# outgate tails starved by the buffer's common mode

The first outgate took its clock straight from cmlbuf A (common mode 0.77 V) into the bottom pair of a stacked AND gate and of each latch. The tail nodes sat at 0.07 to 0.3 V, the gate drew 2.8 mA instead of 4.6 mA, and the output high time was 55 ps (outgate bench, tt). The clock is now AC-coupled and biased at 1.05 V, and the gate latch sits at the bottom of the AND gate with the clock on top.
With the clock at the bottom, the node between the two pairs had to discharge at each rising clock edge, which took about 20 ps off every high time. With the clock on top that node stays biased and the duty cycle is about 48 %.
