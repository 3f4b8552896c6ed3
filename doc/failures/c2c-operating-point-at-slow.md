# Divider bench operating point at the slow corner

With the rewritten c2c, the divider bench found no operating point at the slow corner: gmin stepping and source stepping both failed, and the transient did not start (hand run of benches/divider.sp at slow, 7 GHz). While en_div is low, c2c's mirror nodes and tail float together with the dynamic nodes of the TSPC cells, and the bench's 100 Mohm shunt on every node left them too loosely tied.

The shunt was lowered to 10 Mohm in the divider and c2c benches, and the operating point then converges at slow. A node set on c2c's mirror nodes also converged, and was not kept. At 10 Mohm a dynamic node of a TSPC cell loses its charge with a time constant of about 10 us, far longer than a half period of its clock.
