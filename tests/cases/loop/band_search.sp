* loop deck band search case band_search.sp: benches/loop.sp's band search on a table of ring
* frequencies (no simulation): the block "band search" with its sub-block "band pass" replaced by
* the line @PASS@'s mock (the table's frequency for the band tried); for each target of ttab the
* search runs afresh and prints "result = TARGET BAND PASSES" and "tried = BAND" for each pass.
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
* the table: band 0 fastest (MHz, as Hz)
let ftab = vector(8)
@FTAB@
let ttab = vector(@NT@)
@TTAB@
let kt = 0
let ftgt = 0
let fband = vector(8)*0 - 1
let sb = 4
let code = 0
let phase = 0
let bsel = -1
let btry = 0
let nsrch = 0
let pdone = 0
while kt < length(ttab)
  let ftgt = ttab[kt]
  let fband = vector(8)*0 - 1
  let sb = 4
  let code = 0
  let phase = 0
  let bsel = -1
  let btry = 0
  let nsrch = 0
  let pdone = 0
* @SEARCH@
  let tmhz = ftgt/1e6
  set t_s = $&tmhz
  set b_s = $&bsel
  set n_s = $&nsrch
  echo result = $t_s $b_s $n_s
  let kt = kt + 1
end
* an analysis, so that ngspice reports a run of the control section
op
.endc
.end
