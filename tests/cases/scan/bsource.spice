* Test case for the netlist scan: a behavioural source inside a cell; must fail on line 4.
.subckt case_b VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
B1 Y VSS V = V(A) > 0.9 ? 0 : V(VDD)
.ends
