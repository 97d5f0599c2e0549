* pfdcp frequency measure test case: the 800 MHz clock of clock_800.sp until 20 ns, then 0 V: 6 rising edges after 12 ns, 11 needed
Vs clk_out 0 pwl(0 0 0.300n 0 0.350n 1.8 0.925n 1.8 0.975n 0 1.550n 0 1.600n 1.8 2.175n 1.8
+ 2.225n 0 2.800n 0 2.850n 1.8 3.425n 1.8 3.475n 0 4.050n 0 4.100n 1.8 4.675n 1.8 4.725n 0
+ 5.300n 0 5.350n 1.8 5.925n 1.8 5.975n 0 6.550n 0 6.600n 1.8 7.175n 1.8 7.225n 0 7.800n 0
+ 7.850n 1.8 8.425n 1.8 8.475n 0 9.050n 0 9.100n 1.8 9.675n 1.8 9.725n 0 10.300n 0 10.350n 1.8
+ 10.925n 1.8 10.975n 0 11.550n 0 11.600n 1.8 12.175n 1.8 12.225n 0 12.800n 0 12.850n 1.8
+ 13.425n 1.8 13.475n 0 14.050n 0 14.100n 1.8 14.675n 1.8 14.725n 0 15.300n 0 15.350n 1.8
+ 15.925n 1.8 15.975n 0 16.550n 0 16.600n 1.8 17.175n 1.8 17.225n 0 17.800n 0 17.850n 1.8
+ 18.425n 1.8 18.475n 0 19.050n 0 19.100n 1.8 19.675n 1.8 19.725n 0)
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
