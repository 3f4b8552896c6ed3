# ldo: fast loop spoiling the supply rejection at slow

The first fast loop put its output current into the pass gate, and xm5 had to sink that standing 128 uA as well. xmq copies xm5, so xm8 carried a larger share and the replica mirror lost its rejection null. In addition the NMOS mirror device xmfm, whose drain sits on a node that follows vdd, had an output conductance of about 0.05 mS at ss and 105 C, and its ripple current reached the pass gate. The rejection at 1 MHz was 33 dB at slow with both faults, 36 dB with xm8's share restored and 41 dB with xmfm cascoded as well, against 44.8 dB before the fast loop. These figures come from AC decks run by hand at slow, with the oscillator's running load.

A cascoded sink (xmk) now takes the standing current off the pass gate, so xm5 carries what it did without the fast loop, and xmfm is cascoded. The rejection in the ldo bench on commit 244f05e is 45.8, 48.2 and 45.3 dB at tt, slow and fast. Without the cascode it falls to 42.7 dB at tt and 44.0 dB at slow (hand AC runs).
