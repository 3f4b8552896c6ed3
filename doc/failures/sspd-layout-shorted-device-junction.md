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

The hold bars are now on Metal2 below the devices and the isolated outputs on Metal3, so the hold
nets carry little Metal1 beyond the kit's own strips. That cut the area to 6.72 um2 (87.6 um) and
gave 13.36 GHz and 0.288 V (commit b72f59a, same bench). The strips themselves hold about
4.9 um2 of it, so no routing change removes the rest.

| hold node, hold state, 100 MHz, inputs at 0.77 V | holdp | holdn |
|---|---|---|
| schematic | 36.1 fF | 36.1 fF |
| extraction as simulated | 47.8 fF | 48.3 fF |
| extraction with each shorted device's source area set to its drain's (hand run) | 39.1 fF | 39.1 fF |

These figures include the isolated output (hp, hn) through the closed isolation switch and no
pump. With the source area set to the drain's, a hand run of the same bench deck gave 16.6 GHz and
0.310 V, which is what the drawn wiring alone costs. The rest of the loss is the extraction's
treatment of the shorted devices and is recorded under the track bandwidth row's attempts.

Moving the isolated output onto Metal2 beside the Metal2 hold bar first raised the coupling from
holdp to hp from 0.49 fF to 1.20 fF. On Metal3 it is 0.51 fF.
