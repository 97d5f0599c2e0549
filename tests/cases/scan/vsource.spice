* Test case for the netlist scan: an ideal voltage source inside a cell; must fail on line 5.
.subckt case_v VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 m=1
Vbias A VSS 0.9
.ends
