* bias measure test case: settles at 26 uA, 30 % above the design value
Is 0 s pwl(0 0 0.5u 0 0.6u 26u 3u 26u)
Vm s 0 0
.control
set num_threads=1
tran 1n 3u 0 1n
let bs_ides = 20e-6
let bs_tol = 0.25
let bs_tj = 2e-6
let bs_i = i(vm)
* @BIAS_MEASURE@
let bias_ok = bs_ok
print bias_ok
if bs_ok = 1
  let started = bs_started
  let tstart_us = bs_tstart*1e6
  let iend_ua = bs_iend*1e6
  print started
  if bs_tstart >= 0
    print tstart_us
  end
  print iend_ua
end
.endc
.end
