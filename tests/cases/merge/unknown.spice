* test input for tests/test_merge.tcl: a device line of no kit model, which must fail
.subckt t A B VSS
X0 A B A VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.5
X1 A B VSS mydevice l=2.66
.ends t
