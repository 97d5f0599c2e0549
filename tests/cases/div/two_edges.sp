* div measure test case: CLK_OUT 1 GHz, FB by 5 for three periods, then held at 0 V (rising edges 0.325, 5.325, 10.325 ns: two after 2 ns, where 3 are needed at dv_np = 2); dv_n = 5
Vc clk_out 0 pulse(0 1.8 0.1n 50p 50p 450p 1n)
Rc clk_out 0 1k
Vf fb 0 pwl(0 0 0.3000n 0 0.3500n 1.8 1.3500n 1.8 1.4000n 0 5.3000n 0 5.3500n 1.8 6.3500n 1.8 
+ 6.4000n 0 10.3000n 0 10.3500n 1.8 11.3500n 1.8 11.4000n 0 50n 0)
Rf fb 0 1k
.control
set num_threads=1
tran 5p 50n 0 5p
let dv_vth = 0.9
let dv_from = 2e-9
let dv_n = 5
let dv_np = 2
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
