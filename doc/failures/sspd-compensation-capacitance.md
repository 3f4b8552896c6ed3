# sspd: the charge compensation devices cost a quarter of the track bandwidth

The half-size compensation devices (9 um PMOS and 2 um NMOS with source and drain on each hold
node, and copies on the dummy nodes) add their junction and overlap capacitance to the hold
node while it tracks, and their channel to it while it holds. With buffer B at 36 tail units,
quarter-size devices (4.5 um and 1 um) raised the track bandwidth at slow from 11.8 to 14.6 GHz
and the held amplitude from 0.276 to 0.320 V (sspd bench, `signoff sim` at slow, 2026-12-21).
With 33 tail units as well, which lifts the buffer's common mode by about 25 mV, the track
bandwidth was 16.4, 23.7 and 33.7 GHz and the held amplitude 0.304, 0.348 and 0.381 V at slow,
tt and fast.

That change was not kept, because the smaller devices take back less of the switches' charge.
The held common mode at tt rose from 0.825 V (half size) to 0.939 V, and the pump lost its
linear range: pd_linear_range 0.192 V at tt against 0.3 V (pdcp_linear by hand). Quarter-size
PMOS with minimum NMOS devices gave 0.900 V and 0.263 V. Half-size devices with twice the length
(the same channel charge on half the width) gave 0.841 V but only 0.271 V of held amplitude, because
their channel loads the hold node while it holds. The sampler and the pump's input range must be
traded together, for example a pump pair that keeps its linearity up to a 0.95 V input common
mode, before the bandwidth can be taken.
