* test input for tests/test_vcox.tcl: CLK_OUT stuck low
Vip vdd_ip 0 1.8
Vclk clk_out 0 0
Rl clk_out 0 10k
.tran 5p 24n 0 5p
