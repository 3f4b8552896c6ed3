# sspd layout: implant and buried-layer spacing in the first draw

The first draw of layout/sspd.py placed each PMOS from its own PCell with 0.6 um between active
areas. The kit's deck found 10 pSD.b errors, because the PCells' own pSD shapes stood 0.24 um
apart against 0.31 um, and 4 NBL.e errors, because the nBuLay that ntap1 draws stood 0.66 um from
the next NMOS against 1.0 um. One pSD shape now covers each PMOS row, and the NMOS after the well
tap starts 1.3 um past the tap. The drawn blocks' DRC and LVS, run on the sampler alone
(`signoff run --only drc,lvs,pex` on a copy of signoff/mimlock_drawn.toml that lists only sspd),
then reported no DRC error and an LVS match on commit 662714a.
