# div23 output pulse lost at the slow corner

At the slow corner the first cell toggled correctly, but its output clock did not reach the second cell: with the output-stage NMOS pair at 1.2 um, a_bar fell one stage after the clock edge and rose two stages after it, so its high time shrank to about 70 ps at 5.5 GHz. The three-inverter output buffer filtered that pulse, and the second cell saw a clock that stopped at 0.85 V or never moved. The div30 testbench at the slow corner showed the second cell stuck.

The output-stage NMOS pair was reduced to 0.75 um, which balances the two delays closely enough for the buffer to pass the pulse at 6 GHz while a_bar still falls completely within one high phase. Smaller values made a_bar fall too late and the first cell divided by 3.
