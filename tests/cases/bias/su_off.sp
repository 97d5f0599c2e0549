* bias measure test case: settles at 16 uA (as low_in_band.sp); the start-up branch falls to 1.6 nA by 1 us, 1e-4 of the settled reading
Is 0 s pwl(0 0 0.5u 0 0.6u 16u 3u 16u)
Vm s 0 0
* the start-up branch: 5 uA during the start, 1.6 nA from 1 us
Isu 0 u pwl(0 0 0.5u 5u 1u 1.6n 3u 1.6n)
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
