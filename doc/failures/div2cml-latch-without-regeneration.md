# div2cml latches that do not regenerate

The first sizing of div2cml, with 4 um track and hold pairs on 500 ohm rppd loads and about 0.6 mA a latch, never divided. Behind cmlbuf C from the 0.45 V tank stand-in, both outputs sat at the same level (0.97 to 1.04 V at the slow corner, differential swing under 2 mV) at 1, 5.5 and 7 GHz, while the clock gates swung 0.57 V peak to peak. Hand runs of cgm_bias, cmlbuf C and div2cml at the slow corner, 16 ns each.

Two causes were found. First, the hold pair's loop gain (gm times the load) was about 1 at the slow corner, so the balanced state was stable and a set state decayed back to it within a few clock periods. Second, the circuit is exactly symmetric, and a noiseless simulation that starts balanced stays balanced even where that state is unstable.

The pairs were widened to 6 um and the loads raised to 800 ohm, which divides from 5.0 to 9.0 GHz at the slow corner and from 5.5 to 7.5 GHz at ss and -20 C, fast, and ff at 105 C with 1.14 V (same hand runs). A small NMOS now pulls one master output down while en is low and for about 3 ns after it rises, through an rppd and cap_cmim delay, so the divider leaves a set state once its tails carry current. With the tank still and en high, the outputs stay balanced and do not oscillate (hand runs at tt, slow and fast, 16 ns).
