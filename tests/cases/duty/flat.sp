* duty measure test case: no signal: CLK_OUT held at 0 V
Vs clk_out 0 0
R1 clk_out 0 1k
.control
set num_threads=1
tran 5p 20n 0 5p
let dm_vth = 0.9
let dm_from = 2e-9
let dm_n = 8
* @DUTY_MEASURE@
if dm_ok = 1
  let duty_pct = dm_duty
  let f_mhz = dm_f
  print duty_pct
  print f_mhz
end
.endc
.end
