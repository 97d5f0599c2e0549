* div measure test case: CLK_OUT 1 GHz, FB divides it by 6 while dv_n = 5
Vc clk_out 0 pulse(0 1.8 0.1n 50p 50p 450p 1n)
Rc clk_out 0 1k
Vf fb 0 pulse(0 1.8 0.3n 50p 50p 950p 6n)
Rf fb 0 1k
.control
set num_threads=1
tran 5p 60n 0 5p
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
