* supply measurement case stops_in_down.sp: no edge after 44.4 ns
* Edges every 1.26 ns from 0.3 ns (edge k at 0.3 + 1.26 k ns) but for the periods named (period j:
* edge j-1 to edge j). Windows of the test: locked 10 to 20 ns, up (20, 35] ns, down (40, 55] ns.
* The phase stops at 44.7 ns: the last rising edge is edge 35 at 44.4 ns.
* CLK_OUT = 0.9 + 0.9 tanh(5 sin(2 pi ph)) rises through 0.9 V where the phase ph (cycles) is a
* whole number; ph is piecewise linear between the points below (each an edge, ns and cycles),
* so that the edges between two points come every 1.26 ns. 0 to 56 ns, steps of 2 ps at most.
Vph ph 0 pwl(
+ 0.0000n -0.238095
+ 44.7000n 35.238095
+ 56.0000n 35.238095
+ )
Bclk_out clk_out 0 v = 0.9 + 0.9*tanh(5*sin(2*3.14159265358979*v(ph)))
Rl clk_out 0 1k
.control
set num_threads=1
tran 2p 56n 0 2p
set wr_singlescale
set wr_vecnames
wrdata supply_edges.txt v(clk_out)
.endc
.end
