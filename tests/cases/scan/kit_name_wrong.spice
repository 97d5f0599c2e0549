* Test case for the netlist scan: a device name in the kit's style that the kit does not have;
* must fail on line 4.
.subckt case_k VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v9 L=0.15 W=1 nf=1 m=1
.ends
