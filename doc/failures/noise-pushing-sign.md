# Noise budget: pushing read with the wrong sign

The budget's pushing run raises the core's supply by 10 mV through a source between the LDO output
and vco_core. The source was first written with its nodes swapped, so it lowered the supply, and
the budget's runs at tt, slow and fast printed +787.5, +607.3 and +1072.6 MHz/V. The model's fits give
-1083 MHz/V at tt, and the vco_core note on supply pushing gives -1.17 GHz/V. The jitter terms were
not affected, because the pushing enters them squared, but the printed figure had the wrong sign.
The source now has the core's supply node first (vddcore above vddvco), a unit test reads that
order from the generated deck, and the slow corner gives -649 MHz/V.
