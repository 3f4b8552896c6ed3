# div30 miscounts at the slow corner behind c2c

A deck run by hand put c2c (driven by a 0.35 V single-ended sine per side through 200 ohm) in front of div30 and div4. At the typical corner and 6 GHz the chain counted 30. At the slow corner c2c's output swung only from 0.17 to 1.07 V with edges of about 48 ps (30 to 90 %), and the first div23 cell divided by 3 at 5.5 GHz (output period 45) and by 4 at 6 GHz (output period 60). The same cells count 30 up to 6.0 GHz at the slow corner when the div30 testbench drives them rail to rail through an inverter pair.

The TSPC cell needs a rail-to-rail clock, so c2c's NMOS output stage with an rppd load cannot drive it at the slow corner. c2c needs a CMOS output inverter, and the first divider stage needs the change described for the slow-corner speed of div23. The combined deck also found no operating point, because c2c holds ck at a middle level where every TSPC stack conducts. It was started with uic, and a whole-loop deck will need the same or an initial condition of 0 V on ck.
