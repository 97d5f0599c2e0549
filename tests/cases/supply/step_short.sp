* supply measurement case step_short.sp: up window -20 then +12 ps, down window +8 ps
* Edges every 1.26 ns from 0.3 ns (edge k at 0.3 + 1.26 k ns) but for the periods named (period j:
* edge j-1 to edge j). Windows of the test: locked 10 to 20 ns, up (20, 35] ns, down (40, 55] ns.
* Period 17 is 20 ps shorter, period 20 12 ps longer, period 33 8 ps longer.
* CLK_OUT = 0.9 + 0.9 tanh(5 sin(2 pi ph)) rises through 0.9 V where the phase ph (cycles) is a
* whole number; ph is piecewise linear between the points below (each an edge, ns and cycles),
* so that the edges between two points come every 1.26 ns. 0 to 56 ns, steps of 2 ps at most.
Vph ph 0 pwl(
+ 0.0000n -0.238095
+ 20.4600n 16.000000
+ 21.7000n 17.000000
+ 24.2200n 19.000000
+ 25.4920n 20.000000
+ 40.6120n 32.000000
+ 41.8800n 33.000000
+ 56.0000n 44.206349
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
