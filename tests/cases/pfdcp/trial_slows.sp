* pfdcp trial run test case: rising crossings every 1.25 ns from 0.125 ns to 13.875 ns, then every 1.30 ns (a PWL)
Vsup vdd_ip 0 1.8
Vc vc 0 1
Vvint vint 0 1
R2 vint 0 1k
R1 clk_out 0 1k
Vs clk_out 0 pwl(0n 0 0.1n 0 0.15n 1.8 0.725n 1.8 0.775n 0 1.35n 0 1.4n 1.8 1.975n 1.8 2.025n 0 2.6n 0 2.65n 1.8 3.225n 1.8 3.275n 0 3.85n 0 3.9n 1.8 4.475n 1.8 4.525n 0 5.1n 0 5.15n 1.8 5.725n 1.8 5.775n 0 6.35n 0 6.4n 1.8 6.975n 1.8 7.025n 0 7.6n 0 7.65n 1.8 8.225n 1.8 8.275n 0 8.85n 0 8.9n 1.8 9.475n 1.8 9.525n 0 10.1n 0 10.15n 1.8 10.725n 1.8 10.775n 0 11.35n 0 11.4n 1.8 11.975n 1.8 12.025n 0 12.6n 0 12.65n 1.8 13.225n 1.8 13.275n 0 13.85n 0 13.9n 1.8 14.5n 1.8 14.55n 0 15.15n 0 15.2n 1.8 15.8n 1.8 15.85n 0 16.45n 0 16.5n 1.8 17.1n 1.8 17.15n 0 17.75n 0 17.8n 1.8 18.4n 1.8 18.45n 0 19.05n 0 19.1n 1.8 19.7n 1.8 19.75n 0 20.35n 0 20.4n 1.8 21n 1.8 21.05n 0 21.65n 0 21.7n 1.8 22.3n 1.8 22.35n 0 22.95n 0 23n 1.8 23.6n 1.8 23.65n 0 24.25n 0 24.3n 1.8 24.9n 1.8 24.95n 0 25.55n 0 25.6n 1.8 26.2n 1.8 26.25n 0 26.85n 0 26.9n 1.8 27.5n 1.8 27.55n 0 28.15n 0 28.2n 1.8 28.8n 1.8 28.85n 0 29.45n 0 29.5n 1.8 30.1n 1.8 30.15n 0 30.75n 0 30.8n 1.8 31.4n 1.8 31.45n 0 32.05n 0 32.1n 1.8 32.7n 1.8 32.75n 0 33.35n 0 33.4n 1.8 34n 1.8 34.05n 0 34.65n 0 34.7n 1.8 35.3n 1.8 35.35n 0 35.95n 0 36n 1.8 36.6n 1.8 36.65n 0 37.25n 0 37.3n 1.8 37.9n 1.8 37.95n 0 38.55n 0 38.6n 1.8 39.2n 1.8 39.25n 0 39.85n 0 39.9n 1.8 40.5n 1.8 40.55n 0 41.15n 0 41.2n 1.8 41.8n 1.8 41.85n 0)
.control
set num_threads=1
let fm_from = 12e-9
let fm_n = 10
let fm_pre = 0.1e-9
let fnext = 800
let tstop = 40.1e-9
set tstops = 40.1n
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
