# pfd: reset delay under 150 ps at fast

A single sg13g2_dlygate4sd1_1 in the reset path measured 114 ps at tt and 82 ps at fast in a hand run of the kit's delay cells, under the 150 ps reset delay. Two of them in series give 287 ps at tt, 397 ps at slow and 212 ps at fast in the pfd_near bench (reset_delay_ps).
