* duty measure test case: 800 MHz, 50 ps edges, 762.5 ps flat top: 812.5 ps above 0.9 V, 65 %
Vs clk_out 0 pulse(0 1.8 0.3n 50p 50p 762.5p 1.25n)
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
