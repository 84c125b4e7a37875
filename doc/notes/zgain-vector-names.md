# zgain control vectors named like nodes

The first run of the zgain testbench printed a tail current of 2.26e6 uA at code 0, falling with the code. The vector that held the tail current was called tail, and so was the node between the DAC ammeter and the itail port of the device under test. After each op, ngspice finds a name in the plot of that op before the constant plot, so the figure was the node voltage (2.26 V, one PMOS V_GS below vdd) scaled by 1e6.

The node is now itail and the vector tail_current, and no vector of the control section shares a name with a node of the deck. The tail currents then read 8.87 uA, 14.79 uA and 23.66 uA at codes 0, 6 and 15 at tt, which is I_u (9 + code) with I_u = 0.987 uA. The deck now also fails when the tail at code 6 is more than a quarter unit off the line through codes 0 and 15, so a level shifter in the wrong state cannot pass unseen.
