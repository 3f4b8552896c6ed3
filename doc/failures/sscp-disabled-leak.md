# sscp: the disabled pump still drove both outputs

While en was low, the replica tails kept both output mirrors at their full 2.67 uA, so the up and down currents met at vctrl and only their matching held vctrl still. A 1 to 3 % mismatch moved vctrl by 0.8 to 2.5 mV/us during a reference stop.

The output cascodes are now steered. Disabled, their gates are pulled to the rails and a dump cascode on each side takes the mirror current to the opposite rail, so the mirror nodes keep their level and vctrl sees only the leakage of two off devices. The pdcp_linear bench prints this leakage as off_leak_pa.

Steering the outputs with en itself cut the pump's charge per cycle to about half (2.3 uS against 4.7 uS with dc inputs, transient of the pump alone, tt), because the mirrors settle with a time constant near 1 ns and the part of each pulse that arrived after en fell was dumped. The outputs now follow out_on, which rises with en and falls only after en has stayed low for much longer than half a reference period (its timing node is still under 0.1 V 2.5 ns after en falls, tt). In lock the outputs stay connected, and the transient and dc figures agree within 1 %.

A steering gate node was first named gnd, which ngspice reads as ground. The down path then lost its cascode bias whenever en was low. Node names in the pump are now whole words.
