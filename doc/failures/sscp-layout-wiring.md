# sscp layout: long parallel tracks carried 1.1 pF of wiring

The first drawing of the pump (commit 575350c) routed every net that spans two channels through a Metal2 trunk at the block's right edge, so each such net ran a Metal3 track across the whole row to get there. The extraction held 1096 fF of wiring, with 57 fF between out_on and out_off and 40 fF from sp to vss, on a block whose mirrors are sized for a fast pole.

The trunks were moved onto Metal4 beside the median of each net's stubs, at least 1 um apart, so a track only runs between its own stubs and its trunk. The rows were centred on one axis and the degeneration resistor was cut into twelve 21 um pieces between the cascode bias resistors, which shortened the block from 113 um to 83 um. The wiring fell to 396 fF (commit 6541fb6, `signoff run signoff/dev_sscp.toml --only drc,lvs,pex`), with sp and sn within 1 fF of each other.
