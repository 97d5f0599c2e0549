* Test case for the netlist scan: a Cwire_ capacitor between two signal nets, which is a
* coupling capacitor and not a wire load to VSS; must fail on line 4.
.subckt case_w VDD VSS A Y
Cwire_AY A Y 2f
.ends
