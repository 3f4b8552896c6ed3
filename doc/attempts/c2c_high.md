# c2c_high: converter high level at 7 GHz at the slow corner

The rows c2c_high and c2c_low ask for a ck that reaches within 10 % of each rail at 7 GHz, so that the clocked devices of every TSPC stage turn fully off in their idle phase. Both are met at tt and fast. At the slow corner (ss, 1.14 V, 105 C) every attempt below left ck short of the rails, because no stage in the converter has a gain much above 1 at 7 GHz there. An inverter that drives only the next inverter switches in 37 ps at that corner (seven-stage ring, hand run).

The hand runs use the divider bench's circuit (cgm_bias, cmlbuf B from the 0.45 V tank stand-in behind 185 ohm, the sampler with its dummy, c2c, div2 and the div23 cells) at the slow corner and 7 GHz.

| attempt | what was tried | ck at 7 GHz, slow | run |
|---|---|---|---|
| 1 | three resistor-loaded gain stages and a DC-coupled 2/4 um inverter, as reviewed | 0 to 0.67 V, high for 24 % | hand run |
| 2 | the inverter AC-coupled from the third stage and biased by its own feedback resistor, 2/5 um | 0.26 to 0.89 V, 56 % | hand run |
| 3 | a fourth gain stage; half the load resistance; an AC-driven PMOS in place of the third load resistor; a second AC-coupled self-biased inverter | 0.27 to 0.88 V at best; the others 0.36 to 0.81 V, 0.19 to 0.79 V and 0.37 to 0.88 V | hand runs |
| 4 | attempt 2 with a 2.5 um NMOS, as built | 24.30 % to 76.29 % of VDD, 54.48 % | c2c bench, slow |

The row stays unmet at the slow corner with the design as built at 76.29 % (c2c bench, slow). Attempt 2's hand run, over fewer cycles and without div4 and the pfd on the divider, read 78 %. A first divider stage that takes a current-mode clock would move the conversion to 3.5 GHz, where an inverter has four delays in each half period.

## Behind the current-mode divide-by-2

With div2cml ahead of it, c2c runs at half the oscillator frequency, 3.5 GHz at a 7 GHz oscillator. It now has a DC-coupled differential pair with a PMOS mirror, an AC-coupled self-biased inverter and an output inverter, and is loaded by div15. The c2c bench now measures that circuit from 9 ns, after ck has settled. At the slow corner ck reaches 96.51 % of VDD high and 0.08 % low with a 46.09 % duty cycle (c2c bench, signoff sim at commit 3d552e0), and at ss and -20 C 102.04 %, -1.43 % and 47.99 % (c2c bench at the crossing, signoff sim with the crossings configuration, same circuit). The row is met at tt, slow and fast.
