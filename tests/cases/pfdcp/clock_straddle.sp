* pfdcp frequency measure test case: a rising crossing at 12.005 ns between the output points at 12.000 and 12.020 ns (.options interp, 20 ps), fm_from = 11.995 ns (meas from there reports it at 11.990 ns, before its from); the next at 13.005 ns, then every 1.25 ns: f = 10 / (24.255 - 12.005 ns) = 816.33 MHz (800 MHz if the crossing at 12.005 ns is passed over)
Vs clk_out 0 pwl(0.000n 0 9.480n 0 9.530n 1.8 9.930n 1.8 9.980n 0 10.730n 0 10.780n 1.8 11.180n 1.8 
+ 11.230n 0 11.980n 0 12.030n 1.8 12.430n 1.8 12.480n 0 12.980n 0 13.030n 1.8 13.430n 1.8 
+ 13.480n 0 14.230n 0 14.280n 1.8 14.680n 1.8 14.730n 0 15.480n 0 15.530n 1.8 15.930n 1.8 
+ 15.980n 0 16.730n 0 16.780n 1.8 17.180n 1.8 17.230n 0 17.980n 0 18.030n 1.8 18.430n 1.8 
+ 18.480n 0 19.230n 0 19.280n 1.8 19.680n 1.8 19.730n 0 20.480n 0 20.530n 1.8 20.930n 1.8 
+ 20.980n 0 21.730n 0 21.780n 1.8 22.180n 1.8 22.230n 0 22.980n 0 23.030n 1.8 23.430n 1.8 
+ 23.480n 0 24.230n 0 24.280n 1.8 24.680n 1.8 24.730n 0 25.480n 0 25.530n 1.8 25.930n 1.8 
+ 25.980n 0 26.730n 0 26.780n 1.8 27.180n 1.8 27.230n 0 27.980n 0 28.030n 1.8 28.430n 1.8 
+ 28.480n 0)
R1 clk_out 0 1k
.options interp
.control
set num_threads=1
tran 20p 30n 0 20p
let fm_n = 10
let fm_from = 11.995e-9
let fm_vth = 0.9
let fm_pre = 0.1e-9
* @PFDCP_FREQUENCY@
if fm_ok = 1
  let f_mhz = fm_f
  print f_mhz
end
.endc
.end
