# ldo_start_dip: vddvco's dip as the oscillator starts

The row holds the largest fall of vddvco below its level at the kick while the oscillator starts at tail 7 on the settled regulator, tank free, to 30 mV. The oscillator's current rises by 1.2 to 1.7 mA within about 3 ns, so the regulator must answer within a few ns. On the regulator as first built the dip was 56.5, 72.1 and 34.3 mV at tt, slow and fast and 105.4 mV at ss and -20 C (start deck of the ldo bench, commit e36990c).

| attempt | change | ss, -20 C | tt | why not kept |
|---|---|---|---|---|
| 1 | fast sense device (96 um, 128 uA) from vddvco straight into the pass gate | 32.2 mV | 19.0 mV | rejection 32.5 dB at tt; vddvco reached 0.46 V while disabled through the device's reverse path; the pass gate sits about 0.14 V under vddvco at fast, which leaves the device in triode |
| 2 | 300 pF of MOS capacitance, dominant capacitor a quarter, zero resistor four times | 49.6 mV | not run | main loop margin 20 degrees at ss and -20 C, from stage1's own capacitance against the 10.4 kohm resistor |
| 3 | fast loop through two mirrors, standing current sunk apart, 200 pF of MOS capacitance | 30.2 mV | 17.0 mV | 0.2 mV over the row at ss and -20 C |
| 4 | as 3 with 300 pF (built, commit 244f05e; 7602d9b changes only the main loop's capacitor) | 27.2 mV | 15.5 mV | kept |

The figures of attempts 1 to 3 and the ss and -20 C figure of attempt 4 come from the start deck run by hand with the bench's own deck text; the tt figure of attempt 4 from the ldo bench under signoff.

The dip can fall no lower than the step over the fast loop's transconductance at the pass device, about 40 times the sense device's 2 mS. A faster loop is limited by the pass gate's pole at light load (the replica carries a fortieth of 0.4 mA at ss and -20 C), which sets how far the fast loop may cross over with a given output capacitance.
