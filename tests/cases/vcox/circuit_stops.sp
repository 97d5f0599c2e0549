* test input for tests/test_vcox.tcl: CLK_OUT runs two periods after 12 ns, then stops high
Vip vdd_ip 0 1.8
Vclk clk_out 0 pwl(0 0 12.2n 0 12.23n 1.8 12.7n 1.8 12.73n 0 13.2n 0 13.23n 1.8 13.7n 1.8 13.73n 0 14.2n 0 14.23n 1.8)
Rl clk_out 0 10k
.tran 5p 24n 0 5p
