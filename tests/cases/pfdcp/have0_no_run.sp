* pfdcp charge measure test case: pq_have0 = 1 with no transient made before the measure (the current plot is an operating point, with no time); the linear_lag signal otherwise
.param skew=0
Vvint vint 0 1.0
Iup 0 vint pulse(0 20u 5n 1p 1p {3n + skew} 10n)
Idn vint 0 pulse(0 20u 5n 1p 1p 3.037n 10n)
.control
set num_threads=1
let pq_tref = 5e-9
let pq_per = 10e-9
let pq_k0 = 1
let pq_nc = 2
let pq_g0 = 20e-6
let pq_s1min = 20e-12
let pq_smax = 2e-9
let pq_tol = 0.5e-12
let pq_rel = 0
let pq_settle = 0.05e-15
let pq_maxrun = 6
let pq_have0 = 1
set pq_tstep = 5p
set pq_tstop = 31n
set pq_tmax = 5p
op
* @PFDCP_CHARGE@
if pq_ok = 1
  let skew_zero_ps = pq_zero*1e12
  let q0_fc = pq_q0*1e15
  let slope_ua = pq_slope*1e6
  let runs = pq_runs
  print skew_zero_ps
  print q0_fc
  print slope_ua
  print runs
end
.endc
.end
