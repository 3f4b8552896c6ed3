# refbuf: delay moved 155 ps/V with a four-stage chain

An input inverter, a phase splitter and two tapered stages gave 190 ps of delay and -155 ps/V in the refbuf bench at tt, because every stage gets faster with VDD. The buffer is now two stages deep (input inverter and output driver, with a pass gate in place of the first inverter on the smpb arm). The input threshold rising with VDD against the source's fixed swing, and the pin's loading, now offset the faster gates: -0.8 ps/V at tt, +3.8 ps/V at fast and -6.1 ps/V at slow, where the output stage's delay is twice as sensitive as at fast and the 4 ps/V target is missed.
