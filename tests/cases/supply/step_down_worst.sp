* supply measurement case step_down_worst.sp: up window -12 then +15 ps, down window +10 then -30 ps
* Edges every 1.26 ns from 0.3 ns (edge k at 0.3 + 1.26 k ns) but for the periods named (period j:
* edge j-1 to edge j). Windows of the test: locked 10 to 20 ns, up (20, 35] ns, down (40, 55] ns.
* Period 17 is 12 ps shorter, period 20 15 ps longer, period 33 10 ps longer, period 36 30 ps shorter.
* CLK_OUT = 0.9 + 0.9 tanh(5 sin(2 pi ph)) rises through 0.9 V where the phase ph (cycles) is a
* whole number; ph is piecewise linear between the points below (each an edge, ns and cycles),
* so that the edges between two points come every 1.26 ns. 0 to 56 ns, steps of 2 ps at most.
Vph ph 0 pwl(
+ 0.0000n -0.238095
+ 20.4600n 16.000000
+ 21.7080n 17.000000
+ 24.2280n 19.000000
+ 25.5030n 20.000000
+ 40.6230n 32.000000
+ 41.8930n 33.000000
+ 44.4130n 35.000000
+ 45.6430n 36.000000
+ 56.0000n 44.219841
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
