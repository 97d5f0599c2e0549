* pfdcp band choice test case: 800 MHz from band 3, bands 3 to 0 below it (the target above band 0); answer band_sel = 0, band_trials = 4
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
* each band's frequency at the reset level (MHz), the target, the first band
let tab = vector(8)
let tab[0] = 790
let tab[1] = 760
let tab[2] = 730
let tab[3] = 700
let tab[4] = 670
let tab[5] = 640
let tab[6] = 610
let tab[7] = 580
let ftgt = 800
let b = 3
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
