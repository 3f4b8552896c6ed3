# ldo: vddvco still settling at ldo_ok with the fast loop in place

With the fast loop in place the main loop crosses over lower, at 0.6 MHz at slow, because the fast loop holds vddvco through the mid band. After an overshoot to 1.003 V during start-up, vddvco then settled with a time constant of about 0.25 us, and it was still 1.5 to 1.7 mV from its final value when ldo_ok rose (ldo bench at slow, ok_error_mv 1.717 and 1.544, against 1 mV).

The fast loop is bypassed until ready, so the main loop alone carries the start-up ramp and its overshoot. With the dominant capacitor xcx at 3.7 pF the sign-off corners held (0.30 to 0.45 mV, commit 244f05e), but at ff, 1.14 V and 105 C vddvco overshot to 1.016 V and was 1.035 mV off at ldo_ok (crossing run of the ldo bench); 5.1 pF gave 1.95 mV there in a hand run. xcx is now 2.6 pF. The same hand runs give 0.41 mV at ff, 1.14 V and 105 C and 0.22 mV at slow, and the ldo bench on commit 7602d9b gives 0.50, 0.22 and 0.52 mV at tt, slow and fast, with the main loop's margin at 93 to 100 degrees.
