* pfdcp trial run test case: 800 MHz as trial_800.sp, the run to 20 ns (before the window ends)
Vsup vdd_ip 0 1.8
Vc vc 0 1
Vvint vint 0 1
R2 vint 0 1k
R1 clk_out 0 1k
Vs clk_out 0 pulse(0 1.8 0.1n 50p 50p 575p 1.25n)
.control
set num_threads=1
let fm_from = 12e-9
let fm_n = 10
let fm_pre = 0.1e-9
let fnext = 800
let tstop = 20e-9
set tstops = 20n
set pq_tstep = 5p
set pq_tmax = 25p
let tpause = 0
let paused = -1
let fm_vth = 0
let fm_ck1 = 0
let fm_ck2 = 0
let fm_k = 0
let fm_j = 0
let fm_r = 0
let fm_np = 0
let fm_fa = 0
let fm_need = 0
* @PFDCP_TRIAL@
let tend = time[length(time) - 1]
let trial_paused = paused
let trial_need_ns = fm_need*1e9
let trial_end_ns = tend*1e9
let trial_ck1_ns = fm_ck1*1e9
let trial_ck2_ns = fm_ck2*1e9
print trial_paused
print trial_need_ns
print trial_end_ns
print trial_ck1_ns
print trial_ck2_ns
.endc
.end
