# c2c inverter chain fails at the slow corner

The first c2c was a chain of self-biased CMOS inverters, AC-coupled from cmlbuf B. It gave 48 to 52 % duty at tt and fast but no output at 7 GHz at slow (c2c bench, slow): each stage had a small-signal gain below 1 at 7 GHz. At 1.14 V and 105 C the inverter's trip point is about 0.57 V while the NMOS threshold is about 0.55 V, so a trip-biased inverter draws near 10 uA/um and has too little gm. Cross-coupled inverters between the two phases made it worse, because the latch held its state against the input.
The gain stages are now NMOS with rppd loads, self-biased through a feedback resistor, which bias at about 75 uA/um at every corner. Their output alone reached only 0.12 to 1.14 V, and the div23 cell miscounts with a 0.13 V low level (3.33 instead of 3 with an otherwise ideal clock at tt), so a CMOS inverter now drives ck. It swings rail to rail at tt and fast, but at slow the high level falls to 0.95 V and the duty cycle to 34.5 % at 7 GHz. This part is not fixed.
