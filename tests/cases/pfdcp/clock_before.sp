* pfdcp frequency measure test case: a rising crossing at 11.95 ns, within fm_pre before fm_from = 12 ns; the next at 12.95 ns, then every 1.25 ns: 800 MHz from 12.95 ns, 816.33 MHz if the crossing before fm_from is taken
Vs clk_out 0 pwl(0.000n 0 9.425n 0 9.475n 1.8 9.875n 1.8 9.925n 0 10.675n 0 10.725n 1.8 11.125n 1.8 
+ 11.175n 0 11.925n 0 11.975n 1.8 12.375n 1.8 12.425n 0 12.925n 0 12.975n 1.8 13.375n 1.8 
+ 13.425n 0 14.175n 0 14.225n 1.8 14.625n 1.8 14.675n 0 15.425n 0 15.475n 1.8 15.875n 1.8 
+ 15.925n 0 16.675n 0 16.725n 1.8 17.125n 1.8 17.175n 0 17.925n 0 17.975n 1.8 18.375n 1.8 
+ 18.425n 0 19.175n 0 19.225n 1.8 19.625n 1.8 19.675n 0 20.425n 0 20.475n 1.8 20.875n 1.8 
+ 20.925n 0 21.675n 0 21.725n 1.8 22.125n 1.8 22.175n 0 22.925n 0 22.975n 1.8 23.375n 1.8 
+ 23.425n 0 24.175n 0 24.225n 1.8 24.625n 1.8 24.675n 0 25.425n 0 25.475n 1.8 25.875n 1.8 
+ 25.925n 0 26.675n 0 26.725n 1.8 27.125n 1.8 27.175n 0 27.925n 0 27.975n 1.8 28.375n 1.8 
+ 28.425n 0)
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
