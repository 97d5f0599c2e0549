* pfdcp frequency measure test case: 800 MHz, 50 ps edges, 575 ps flat top
Vs clk_out 0 pulse(0 1.8 0.3n 50p 50p 575p 1.25n)
R1 clk_out 0 1k
.control
set num_threads=1
tran 5p 30n 0 5p
let fm_n = 10
let fm_from = 12e-9
let fm_vth = 0.9
let fm_pre = 0.1e-9
* @PFDCP_FREQUENCY@
if fm_ok = 1
  let f_mhz = fm_f
  print f_mhz
end
.endc
.end
