* Test case for the netlist scan: an .include of a file that is not scanned; must fail on
* line 3.
.include "behavioural_parts.spice"
.subckt case_i VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
