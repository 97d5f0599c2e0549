* bias measure test case: as starts.sp; the start-up branch settles at 30 nA, 1.5 times the fraction (1.5e-3 of 20 uA)
Is 0 s pwl(0 0 0.5u 0 0.6u 20u 3u 20u)
Vm s 0 0
* the start-up branch: 5 uA during the start, 30 nA from 1 us
Isu 0 u pwl(0 0 0.5u 5u 1u 30n 3u 30n)
Vsu u 0 0
.control
set num_threads=1
tran 1n 3u 0 1n
let bs_ides = 20e-6
let bs_tol = 0.25
let bs_sumax = 1e-3
let bs_tj = 2e-6
let bs_i = i(vm)
let bs_isu = -1
let bs_isu = i(vsu)
* @BIAS_MEASURE@
let bias_ok = bs_ok
let su_ok = bs_su_ok
print bias_ok
print su_ok
if bs_ok = 1
  if bs_su_ok = 1
    let started = bs_started
    let tstart_us = bs_tstart*1e6
    let iend_ua = bs_iend*1e6
    let su_frac = bs_su
    print started
    if bs_tstart >= 0
      print tstart_us
    end
    print iend_ua
    if bs_su >= 0
      print su_frac
    end
  end
end
.endc
.end
