* Test case for the netlist scan: a resistor element instead of the kit's resistor; must fail
* on line 4.
.subckt case_r VDD VSS A Y
R1 A Y 10k
.ends
