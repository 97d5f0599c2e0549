* Test case for the netlist scan: a kit resistor with mult 2, which the kit's combined models
* ignore; must fail on line 5 (lines 4 and 6, the same resistor at mult 1, pass).
.subckt case_rm VDD VSS A Y
XR0 A Y VSS sky130_fd_pr__res_high_po_1p41 L=2.66 mult=1 m=1
XR1 A Y VSS sky130_fd_pr__res_high_po_1p41 L=2.66 mult=2 m=2
XR2 A Y VSS sky130_fd_pr__res_high_po_1p41 L=2.66 m=1
.ends
