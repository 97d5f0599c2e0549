* Test case for the netlist scan: a subcircuit under a kit device's name, standing in for the
* kit's transistor; must fail on line 3.
.subckt sky130_fd_pr__nfet_01v8 d g s b
XM1 d g s b sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 m=1
.ends
