* div run test case: as run_divides.sp, but FB high at dv_from = 2 ns (a rising edge crossing 0.9 V at 1.525 + 5 k ns, high for about 1 ns); dv_n = 5
Vdd vdd_ip 0 1.8
Rdd vdd_ip 0 1k
Vnb nb 0 0.87
Rnb nb 0 1k
Vc clk_out 0 pulse(0 1.8 0.1n 50p 50p 450p 1n)
Rc clk_out 0 1k
Vf fb 0 pulse(0 1.8 1.5n 50p 50p 950p 5n)
Rf fb 0 1k
.control
set num_threads=1
let tp = 1e-9
let dv_n = 5
let dv_np = 2
let dv_set = 2
let dv_tfull = 22e-9
let dv_tmax = 5e-12
* @DIV_RUN@
let run_r1p_ns = dv_r1p*1e9
let run_tend_ns = dv_tend*1e9
print run_r1p_ns
print run_tend_ns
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
