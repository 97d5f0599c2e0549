* pfdcp second guess test case: lock point ipt = 1, N = 8's secant g8m = 0
V1 a 0 1
R1 a 0 1k
.control
op
let ipt = 1
let pg0 = 31e-6
if ipt = 0
  let pg0 = 34e-6
end
let pg0r = 34e-6
let g8m = 0
let pgok = -1
* @PFDCP_GUESS@
let guess_ua = pg0*1e6
let guess_ref_ua = pg0r*1e6
let guess_ok = pgok
print guess_ua
print guess_ref_ua
print guess_ok
.endc
.end
