# pfd: coincidence window too narrow

With one sg13g2_dlygate4sd1_1 (about 115 ps at typical) in front of each sampling flip-flop, the window was that delay plus the flip-flop's setup of about 70 ps, about 0.2 ns. The pfd_near bench at tt read near_m200 = 0. A dlygate4sd2_1 and a dlygate4sd1_1 in series (about 280 ps) widen the window to between 0.3 and 0.45 ns at tt, 0.45 to 0.6 ns at slow and 0.2 to 0.3 ns at fast, and every skew of the bench now reads as required at all three corners.
