# sspd layout: the extraction loads the hold nodes with junction area that is not drawn

The sampler's extraction lost a quarter of its track bandwidth at tt. The sspd bench on the
extracted sampler gave 12.3 GHz and a held amplitude (K_PD/2) of 0.281 V, against 17.3 GHz and
0.339 V on the schematic (`signoff sim` with the sampler's layout through a private models
configuration, commit 662714a, 2026-12-22).

The cause is in how Magic writes a transistor whose source and drain are the same net, as every
compensation device is. The first such device on a net receives that net's whole Metal1 area and
perimeter as its source area (as=11.46p ps=103.6u on holdp, holdn, dp and dn with the hold bars on
Metal1), and the model turns that into about 9 fF of junction capacitance a hold node. The other
devices keep the areas of their own strips. Which device takes it depends on Magic's order, so on
commit 662714a it fell on a PMOS for holdp and on an NMOS for holdn.

The hold bars are now on Metal2 and the isolated outputs on Metal3, so the hold nets carry little
Metal1 beyond the kit's own strips. With the bars below the devices the area fell to 6.72 um2
(87.6 um), which gave 13.36 GHz and 0.288 V (commit b72f59a, same bench). With the bar over the
switches' own strips it is 5.70 um2 (74.8 um), which gives 13.82 GHz and 0.294 V (commit 81e3f82,
same bench). The strips themselves hold about 4.9 um2 of it, so no routing change removes the
rest. With the main and dummy hold bars moved from 0.7 um to 1.5 um apart, the figures are
13.90 GHz and 0.298 V (commit d5e3492, same bench).

| hold node, hold state, 100 MHz, inputs at 0.77 V | holdp | holdn |
|---|---|---|
| schematic | 36.1 fF | 36.1 fF |
| extraction as simulated, commit d5e3492 | 46.0 fF | 46.7 fF |
| the same with each shorted device's source area set to its drain's | 38.4 fF | 38.4 fF |

These figures come from a hand AC deck of the sampler alone and include the isolated output
(hp, hn) through the closed isolation switch, but no pump. With the source area set to the drain's,
a hand run of the bench's own deck on commit d5e3492 gave 16.9 GHz and 0.319 V, which is what the
drawn wiring alone costs. The rest of the loss is the extraction's treatment of the shorted
devices and is recorded under the track bandwidth row's attempts.

Moving the isolated output onto Metal2 beside the Metal2 hold bar first raised the coupling from
holdp to hp from 0.49 fF to 1.20 fF. On Metal3 it is 0.51 fF.

## Held amplitude

The amplitude loss that remains with the source area corrected (0.319 V against 0.339 V, held
amplitude 0.296 V against 0.320 V) comes mostly from the coupling between each hold node and its
input, 2.9 fF in the extraction. Most of it lies between the switch's own source and drain strips,
because moving the hold bar between Metal1 and Metal2 changed it by less than 0.2 fF. While the
switch is open the hold node follows the input through that coupling, so the held difference
averaged over the hold phase is scaled by about 1 - 2.9/38.4 = 0.92, which is the loss seen. The
dummy's hold node adds to it through its coupling to the main one, which is why the two bars were
moved apart (0.76 fF at 0.7 um, 0.41 fF at 1.5 um). A cross-coupled capacitance of the same size
from the opposite input to each hold node would cancel the rest, but that changes the schematic
and was not tried.

## Loop bandwidth at the slow corner

The same junction area lowers the loop's phase-detector gain enough to take the loop bandwidth
below its 3 MHz limit at the slow corner. The model bench on commit 7d18c35 (`signoff sim`,
2026-12-22 02:58-03:16 UTC) gave these figures with both drawn blocks in the benches.

| model bench, slow corner | K_PD (V/rad) | loop bandwidth (MHz) |
|---|---|---|
| schematic sampler and pump (clean-clone CI run of commit aaa0f8d) | 0.584 | 3.48 |
| extraction as the sign-off simulates it | 0.484 | 2.97 |
| the same with each shorted device's source area and perimeter set to its drain's | 0.527 | 3.22 |

The last run used a private configuration whose sampler netlist was the sign-off's own
extraction (`signoff extract signoff/mimlock_drawn.toml sspd`) with that one edit, through the
`extracted` key. At tt and fast the bandwidth stays within its limits on the extraction as
simulated (3.62 and 4.25 MHz). The pump's transconductance has no room to re-centre the loop
(5.18 and 7.57 uS at slow and fast against 5.1 to 7.7), nor has the filter's resistance, so
the row stays open with the tool's share of the loss named.
