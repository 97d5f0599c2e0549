* pfdcp frequency measure test case: no signal: CLK_OUT held at 0 V
Vs clk_out 0 0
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
