* div measure test case: CLK_OUT 1 GHz, FB by 5 except one period of 6 input periods, the second measured one (rising edges 0.325, 5.325, 10.325, 16.325, 21.325, 26.325, 31.325, 36.325, 41.325, 46.325, 51.325, 56.325 ns); dv_n = 5
Vc clk_out 0 pulse(0 1.8 0.1n 50p 50p 450p 1n)
Rc clk_out 0 1k
Vf fb 0 pwl(0 0 0.3000n 0 0.3500n 1.8 1.3500n 1.8 1.4000n 0 5.3000n 0 5.3500n 1.8 6.3500n 1.8 
+ 6.4000n 0 10.3000n 0 10.3500n 1.8 11.3500n 1.8 11.4000n 0 16.3000n 0 16.3500n 1.8 
+ 17.3500n 1.8 17.4000n 0 21.3000n 0 21.3500n 1.8 22.3500n 1.8 22.4000n 0 26.3000n 0 
+ 26.3500n 1.8 27.3500n 1.8 27.4000n 0 31.3000n 0 31.3500n 1.8 32.3500n 1.8 32.4000n 0 
+ 36.3000n 0 36.3500n 1.8 37.3500n 1.8 37.4000n 0 41.3000n 0 41.3500n 1.8 42.3500n 1.8 
+ 42.4000n 0 46.3000n 0 46.3500n 1.8 47.3500n 1.8 47.4000n 0 51.3000n 0 51.3500n 1.8 
+ 52.3500n 1.8 52.4000n 0 56.3000n 0 56.3500n 1.8 57.3500n 1.8 57.4000n 0 70n 0)
Rf fb 0 1k
.control
set num_threads=1
tran 5p 70n 0 5p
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
