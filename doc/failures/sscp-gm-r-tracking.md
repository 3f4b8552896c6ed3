# sscp: pair transconductance spoiled Gm times rppd at slow

With the input pair at W/L = 0.5 (0.5 um by 1 um) its 2/gm was about 95 kohm, 44 % of the pair's effective degeneration, and it barely moved while rppd rose 12 % at slow. Gm times the filter's rppd came out 3.6 % high with dc inputs and 5.9 % high in the pdcp_linear transient at slow, against a budget of 3 %. The pair was resized to W/L = 1.5 (0.75 um by 0.5 um) and the resistor lengthened to keep Gm. The product now moves by -1.5 % at slow and -1.2 % at fast in the pdcp_linear bench.
