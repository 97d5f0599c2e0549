* div measure test case: CLK_OUT 1 GHz, FB by 5 except its first measured period, 4 input periods (rising edges 0.325, 5.325, 9.325, 14.325, 19.325, ... 54.325 ns); dv_n = 5
Vc clk_out 0 pulse(0 1.8 0.1n 50p 50p 450p 1n)
Rc clk_out 0 1k
Vf fb 0 pwl(0 0 0.3000n 0 0.3500n 1.8 1.3500n 1.8 1.4000n 0 5.3000n 0 5.3500n 1.8 6.3500n 1.8 
+ 6.4000n 0 9.3000n 0 9.3500n 1.8 10.3500n 1.8 10.4000n 0 14.3000n 0 14.3500n 1.8 15.3500n 1.8 
+ 15.4000n 0 19.3000n 0 19.3500n 1.8 20.3500n 1.8 20.4000n 0 24.3000n 0 24.3500n 1.8 
+ 25.3500n 1.8 25.4000n 0 29.3000n 0 29.3500n 1.8 30.3500n 1.8 30.4000n 0 34.3000n 0 
+ 34.3500n 1.8 35.3500n 1.8 35.4000n 0 39.3000n 0 39.3500n 1.8 40.3500n 1.8 40.4000n 0 
+ 44.3000n 0 44.3500n 1.8 45.3500n 1.8 45.4000n 0 49.3000n 0 49.3500n 1.8 50.3500n 1.8 
+ 50.4000n 0 54.3000n 0 54.3500n 1.8 55.3500n 1.8 55.4000n 0 75n 0)
Rf fb 0 1k
.control
set num_threads=1
tran 5p 75n 0 5p
let dv_vth = 0.9
let dv_from = 2e-9
let dv_n = 5
let dv_np = 8
* @DIV_MEASURE@
let div_ok = dv_ok
print div_ok
if dv_ok >= 0
  let tin_ps = dv_tin*1e12
  let count_min = dv_cmin
  let count_max = dv_cmax
  print tin_ps
  print count_min
  print count_max
end
.endc
.end
