# ldo: vddvco dips 56 to 105 mV when the oscillator starts

When the oscillator starts at tail 7, its supply current rises by 1.2 to 1.7 mA within about 3 ns (0.4 to 2.1 mA at ss and -20 C). The regulator answered only through its two-stage loop, which crosses over at 9 to 20 MHz and reaches the pass device through the replica mirror, so for the first 10 to 20 ns the step was carried by the 100 pF output capacitor alone. vddvco fell 56.5 mV at tt, 72.1 mV at slow, 34.3 mV at fast and 105.4 mV at ss and -20 C. This was seen in the start deck of the ldo bench (a 2 mV kick on the settled regulator, tank free), run at tt under signoff and at the other corners by hand on commit e36990c.

More output capacitance does not help much on its own, because the main loop's crossover falls with it. A local loop now senses vddvco directly and drives the pass gate through two mirrors, and 300 pF of MOS capacitance keeps that loop's margin at light load. The dip is 15.5 mV at tt, 18.4 mV at slow and 10.0 mV at fast in the ldo bench on commit 244f05e. The attempts are listed in the record "ldo_start_dip: vddvco's dip as the oscillator starts".
