* Test case for the netlist scan: a second definition of case_inv, which clean.spice defines
* already; scanned after clean.spice it must fail on line 4.
* (Which of the two a deck would use depends on the order of its includes.)
.subckt case_inv VDD VSS A Y
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
