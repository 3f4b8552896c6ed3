# sscp: the degeneration resistor remembered the tracking waveform

The 120 kohm rppd between the pair's sources carries about 20 fF of its own capacitance, so the source nodes could not follow the 6 GHz waveform on the hold nodes during tracking. At each hold they took about 0.5 ns to settle, and the charge per cycle with a sine at the sampler input was 15 % above the value with dc inputs (transient of sspd and sscp driven from the 250 ohm sine, tt). An ideal resistor removed the difference.

The sampler now isolates the pump's gates with a small transmission gate that closes only while it holds, so the pair sees the previous held value during tracking. The isolation switch's own charge first moved the isolated gates by 5 % (tt) and 11 % (slow) of the held difference when it opened, which brought back part of the error at slow. Half-size compensation devices on the pump side cut that to under 3 %, and the sine and dc drives now agree within 1 % at tt.
