* Test case for the netlist scan: an instance of a subcircuit that no scanned file defines and
* the kit does not have; must fail on line 4.
.subckt case_x VDD VSS A Y
X1 VDD VSS A Y ideal_buffer
.ends
