# ldo: supply rejection of the pass mirror moving with the load

The pass device is a current mirror of xm6, whose drain xm7 holds near vddvco. The rejection at 1 MHz depends on how closely the two drains match. xm7 carries the replica current, which follows the load, while xm8, which sets the level that xm7 copies, carried a fixed 8 uA. The replica drain therefore rose with the load and the cancellation moved. At the slow corner the rejection was 39, 46.5, 33 and 27 dB at about 3.1, 3.9, 4.5 and 5.4 mA. This was seen in the ldo bench and in decks run by hand at the slow corner.

The sink under xm8 (xmq) is now a 1/8 copy of xm5 driven from stage1, so xm8 carries a share of the replica current, and xm8 is 2.4 um wide. The rejection at the slow corner is 46 to 49 dB from 3.1 to 5.4 mA. It still depends on the width of xm8: 2.2 and 2.6 um give 40 to 49 and 36 to 38 dB.
