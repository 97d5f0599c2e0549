* duty measure test case: the 30 % clock of pulse_30.sp for five periods, then held at 0 V: three rising edges after 2 ns, where 9 are needed
Vs clk_out 0 pwl(0 0 0.3n 0 0.35n 1.8 0.675n 1.8 0.725n 0 1.55n 0 1.6n 1.8 1.925n 1.8 1.975n 0 2.8n 0 2.85n 1.8 3.175n 1.8 3.225n 0 4.05n 0 4.1n 1.8 4.425n 1.8 4.475n 0 5.3n 0 5.35n 1.8 5.675n 1.8 5.725n 0 20n 0)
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
