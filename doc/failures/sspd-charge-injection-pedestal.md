# sspd: switch charge lifted the held common mode by 120 mV

Without compensation the 8 um PMOS switch left its channel charge on the hold node, and the held common mode rose from 0.85 V to 0.97 V at the sampling edge (transient of the sampler alone with a still input, tt). That pushes the pump's input pair toward triode at the top of its range. A half-size device with source and drain on the hold node, clocked in the opposite phase, now takes the charge back, and the pedestal is -19 mV in the sspd bench at tt.
