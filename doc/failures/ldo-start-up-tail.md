# ldo: vddvco still settling long after ldo_ok

In the first cut, ldo_ok rose once vddvco crossed its level threshold, and the same edge ended the bypass of the 1 Mohm and 15 pF vref filter. At that moment vref_f, which reached vref only through a 20 kohm bypass, was still short of the bias block's vref, so the rest of the error settled through the filter's 15 us time constant. The replica bias of the pass mirror (208 kohm and 2.4 pF) lagged vddvco as well. In the ldo bench run by hand at slow, ldo_ok came 2.6 us after enable and vddvco was still 12 mV below its final value 2.6 us after that.

Three changes fix it. ldo_ok is now the level comparator ANDed with a start-up timer (300 kohm rppd charging 2 pF from vddvco, compared with vref), and the same timer ends both bypasses, so the filter takes over only once vddvco has settled. The filter capacitor is smaller (4 Mohm with 6.6 pF), so vref_f follows vref closely through the bypass. The replica bias resistor is bypassed until the timer runs out. In the ldo bench at tt, slow and fast, ldo_ok now comes 1.31, 1.66 and 1.00 us after enable, and vddvco stays within 0.19 mV of its final value from then on.
