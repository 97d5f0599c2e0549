* div skip test case: the bench's skip lines on known searches (no circuit): pn_lo holds, by N, the highest x at which that N divided (N = 5 at 1740 MHz, N = 6 at 1610 MHz, the others none); the highest x at which every N divided, sr_lo, is @LO@ MHz; the trial at @X@ MHz in phase @PHASE@ asks for N = @N@
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
let sr_none = 1e30
let pn_lo = vector(9)
let pn_lo = pn_lo*0 - sr_none
let pn_lo[5] = 1740e6
let pn_lo[6] = 1610e6
let sr_lo = @LO@e6
let sr_x = @X@e6
let sr_phase = @PHASE@
let nc = @N@
* @DIV_SKIP@
let skip_nc = nc
print skip_nc
.endc
.end
