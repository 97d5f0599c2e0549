* div search test case: the bench's search lines (benches/div.sp, "div search") on a known answer; the trial at x passes when x <= @EDGE@ and otherwise fails with N = @NFAIL@
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
* a trivial operating point, so that ngspice counts the deck as run
op
let sr_none = 1e30
let sr_x0 = @X0@
let sr_x1 = @X1@
let sr_step = @STEP@
let sr_xb = @XB@
let sr_res = @RES@
let sr_lo = -sr_none
let sr_hi = sr_none
let sr_hin = -1
let sr_ntr = 0
let sr_over = 0
let sr_nfirst = -1
let sr_phase = 1
let sr_x = sr_x0
let t_edge = @EDGE@
let t_nfail = @NFAIL@
set seq = ""
while sr_phase > 0
  let sr_pass = 1
  let sr_nfail = -1
  if sr_x > t_edge
    let sr_pass = 0
    let sr_nfail = t_nfail
  end
  let t_mhz = sr_x/1e6
  set seq = "$seq $&t_mhz:$&sr_pass"
* @DIV_SEARCH@
end
echo "search trials:$seq"
let search_ntr = sr_ntr
let search_over = sr_over
let search_nfirst = sr_nfirst
print search_ntr
print search_over
print search_nfirst
if sr_lo > -sr_none
  let search_lo_mhz = sr_lo/1e6
  print search_lo_mhz
end
if sr_hi < sr_none
  let search_hi_mhz = sr_hi/1e6
  let search_hin = sr_hin
  print search_hi_mhz
  print search_hin
end
.endc
.end
