* test input: a device with no l
.subckt t A B
X0 A B A A sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1
.ends t
