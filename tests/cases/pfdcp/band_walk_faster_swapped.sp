* pfdcp band choice test case: as band_walk_faster.sp with the distances swapped: 19.5 MHz above in band 3, 22.2 below in band 4; answer band_sel = 3, band_trials = 5
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
* each band's frequency at the reset level (MHz), the target, the first band
let tab = vector(8)
let tab[0] = 550
let tab[1] = 500
let tab[2] = 460
let tab[3] = 419.5
let tab[4] = 377.8
let tab[5] = 350.7
let tab[6] = 323
let tab[7] = 303.2
let ftgt = 400
let b = 7
let f = -1
let fbv = vector(8)*0 - 1
let bsel = -1
let bn = -1
let nrun = 0
* the walk: a trial in band b reads its frequency, then the block says the next band or the choice
while nrun < 9
  if bsel = -1
    let f = -1
    if b >= 0
      if b <= 7
        let f = tab[b]
      end
    end
    let nrun = nrun + 1
* @PFDCP_BAND@
    if bsel = -1
      let b = bn
    end
  end
  if bsel = -1
  else
    break
  end
end
if bsel >= 0
  let band_sel = bsel
  let band_trials = nrun
  print band_sel
  print band_trials
end
.endc
.end
