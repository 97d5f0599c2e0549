* Test case for the netlist scan: an XSPICE digital gate inside a cell; must fail on line 4
* (and on its .model line, 5).
.subckt case_a VDD VSS A Y
A1 A Y inv1
.model inv1 d_inverter(rise_delay=20p fall_delay=20p)
.ends
