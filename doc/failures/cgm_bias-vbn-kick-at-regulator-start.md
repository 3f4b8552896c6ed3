# cgm_bias: the regulator's start kicks vbn off its level

With the vbn filter bypassed at start-up, vbn follows the replica, but the rise of vddvco still
lifts it: the tank nodes rise with vddvco, and the core's NMOS coupling capacitors (1 pF a side)
push charge into the gate nodes and, through the 5 kohm gate resistors, into vbn. Only the replica
pulls vbn back, through the closed bypass, in about 0.5 us.

| corner | kick above final | vbn within 1 % (us after enable) | ldo_ok (us) | vbn within 1 mV (us) |
|---|---|---|---|---|
| tt | 21 mV | 1.21 | 1.27 | 1.73 |
| slow | 11 mV | 1.41 | 1.60 | 2.10 |
| fast | 17 mV | 0.83 | 0.97 | 1.18 |
| ss, -20 C | 41 mV | 1.98 | 1.86 | after the bypass ends |

The settling times are the ldo bench's vbn figures (commit 342c93d, and benches/crossings.toml at
ss and -20 C on commit 40fddfa), the kicks are read from hand start-up runs of the same circuit. So
vbn is within 1 % of its final value only just before ldo_ok at tt and slow, and 0.12 us after it
at ss and -20 C. There the bypass ends at 2.54 us while the replica is still 1.4 mV high, and vbn
then stays about 1 mV high for several microseconds, set by the filter's time constant. The
regulator's settling row is met at every corner and crossing (0.32 to 0.51 mV), because the core's
current moves little with a few mV of vbn.

It is not fixed. A first bypass that ended 0.7 us after enable left vbn 5 mV high for microseconds,
so the timer was lengthened to outlast the regulator's start. A smaller kick would need less
coupling from the tank to vbn, which is set in the core.
