* duty pause test case: the bench's pause lines on a bench source (no circuit): CLK_OUT @CLK@ (1 kohm load), the supply 1.8 V; the settle 6 ns, 4 rising edges, the trial's length 17.93 ns; then the bench's measurement over 3 periods from 6 ns
Vdd vdd_ip 0 1.8
Rdd vdd_ip 0 1k
Vc clk_out 0 @CLK@
Rc clk_out 0 1k
Vvc vc 0 1.2
Rvc vc 0 1k
Vnb nb 0 0.87
Rnb nb 0 1k
.control
set num_threads=1
let tp_vth = 0.9
let tp_settle = 6e-9
let tp_n = 4
let tp_stop = 17.93e-9
* @DUTY_PAUSE@
let pause_end_ns = tp_end*1e9
let pause_paused = paused
print pause_end_ns
print pause_paused
let dm_vth = 0.9
let dm_from = 6e-9
let dm_n = 3
* @DUTY_MEASURE@
if dm_ok = 1
  let duty_pct = dm_duty
  let f_mhz = dm_f
  print duty_pct
  print f_mhz
end
.endc
.end
