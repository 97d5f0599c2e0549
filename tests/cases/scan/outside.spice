* Test case for the netlist scan: an element outside every .subckt; must fail on line 6.
.subckt case_o VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
.ends

XM9 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
