# vco_start: the start dip row gets no value

Run alone at tt with `signoff sim` on 2026-12-21 (commit efa6516), the vco_start bench printed
`vddvco_dip_mv = 0.5`, and the row vddvco_dip was reported as not measured: sign-off took a
figure of 0.5 against a 30 mV limit for one printed without its unit's prefix. The dip is real.
The AC-coupled core draws its start current from the regulator gradually, so vddvco falls by
0.3 to 1.6 mV over the codes at tt and slow.

## Fix

The vco_start bench lists `vddvco_dip_mv` in `as_printed`, as the regulator bench does for its
own start dip. The row then read 1.6 mV at slow (`signoff sim`, 21:50 UTC the same day, commit
dffcc9a with the start run still 12 ns long).
