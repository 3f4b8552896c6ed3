# div23 miscounted at 7 GHz with the swallow gate in the input stage

The first div23 put the swallow logic into the input stage of the toggle flip-flop as an AND-OR gate, and drove the output clock from the output stage through one small inverter. In the div30 testbench at the typical corner and 7 GHz the chain gave output periods of 35 and 39 input cycles. The extra series device slowed the toggle loop, and the single inverter could not swing the next cell's clock input (its low level stayed at 0.25 V).

The swallow branch was moved into the precharged stage, as a series pair (mo and p) in parallel with the data device, so the toggle loop is a plain TSPC flip-flop when p is low. The output clock is now buffered by three tapered inverters. The chain counts 30 from 5.5 to 7.0 GHz at the typical corner.
