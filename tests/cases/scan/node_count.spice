* Test case for the netlist scan: a kit transistor with three nodes where the kit's has four;
* must fail on line 4.
.subckt case_n VDD VSS A Y
XM1 Y A VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
