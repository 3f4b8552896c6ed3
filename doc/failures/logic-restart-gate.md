# logic: output gate closing with a restart

Writing restart while locked cleared en_out in the same clk_ctl cycle as the return to RESET, so the gate and the state changed together rather than the gate first (register case of the logic bench, hand run, seed 1, two exits counted). A restart or a cleared run bit now clears en_out and the lock flag first, and the sequencer returns to RESET one cycle later.
