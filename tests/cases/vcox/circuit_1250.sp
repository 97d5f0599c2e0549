* test input for tests/test_vcox.tcl: CLK_OUT a clean clock, period 0.8n, high 0.4n, 1.8 V supply
Vip vdd_ip 0 1.8
Vclk clk_out 0 pulse(0 1.8 0.13n 30p 30p 0.4n 0.8n)
Rl clk_out 0 10k
.tran 5p 24n 0 5p
