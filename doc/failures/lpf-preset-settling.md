# lpf: preset follower too slow to settle in 2 us

With a 10 uA tail the preset follower had a transconductance near 100 uS, so 1/gm (10 kohm) added to the 5 kohm zero resistor and vctrl reached only 0.452 V of 0.495 V after 2 us from 0 V (transient of the lpf, tt). The tail was raised to about 33 uA and the input pair widened to 24 um for weak inversion. The error at 2 us is now about 1 mV at tt. The follower draws current only while preset is high.
