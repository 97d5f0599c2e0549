* test input: a value that is not a number
.subckt t A B
X0 A B A A sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=x1 ps=4 w=1 l=0.15
.ends t
