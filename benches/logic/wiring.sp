* ebb-anchor logic bench: wiring test of the Verilated controller through d_cosim
*
* Runs in a folder that holds ebb_ctrl_cosim.so (model/ebb_ctrl_cosim.v around rtl/*.sv, built by
* ngspice vlnggen). Ideal sources (this is a test of the logic's port wiring, not of the IP):
*   REF   100 MHz, 0/1 V, first rising edge at 5 ns
*   FB    75 MHz exactly (period 13.333 ns), unrelated in phase
*   rst_n low, rising at 20 ns
*   case  3 (case3..case0 = 0 0 1 1): N = 4, 5, 6, 7, 8 written in turn, each N and the pump
*         words read back; ends at N = 8
* The vectors are listed MSB first, as the wrapper's header (model/ebb_ctrl_cosim.v) gives them:
*   in  [case3 case2 case1 case0 rstn fb ref]
*   out [done rd7 .. rd0 cal_fail lol locked pfd_en vint_rst icpp3..icpp0 icpi3..icpi0 n3..n0
*        band2 band1 band0]
* Known answers (checked by benches/logic.tcl from this deck's output): the controller prints
* case 3; its first band-search window (band 4) counts 24 edges of fb/2 (the controller divides
* FB by 2 ahead of its count) against 64 REF cycles (75/100 of 32, +-1); from 40 cycles on
* n = 8, icpi = 6, icpp = 9 (the pump table's N = 8 row); band = 4 (100) during the first window
* and 2 (010) during the second (24 is under the target's 32: bit 2 cleared, bit 1 tried). A
* swapped bit order, a swapped REF and FB, FB's edges counted without the divide-by-2 (48) or a
* wrong case wiring each changes one of these.
* Run: ngspice -b wiring.sp (3.5 us; writes wiring.txt).

Vref ref_a 0 pulse(0 1 4.95n 0.1n 0.1n 4.9n 10n)
Vfb fb_a 0 pulse(0 1 3n 0.1n 0.1n 6.5667n 13.3333333n)
Vrstn rstn_a 0 pwl(0 0 20n 0 20.1n 1)
Vc3 c3_a 0 dc 0
Vc2 c2_a 0 dc 0
Vc1 c1_a 0 dc 1
Vc0 c0_a 0 dc 1
Ain [c3_a c2_a c1_a c0_a rstn_a fb_a ref_a] [c3 c2 c1 c0 rstn fb ref] adc
.model adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
Actrl [c3 c2 c1 c0 rstn fb ref] [d_done d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0
+ d_cal_fail d_lol d_locked d_pfd_en d_vint_rst d_icpp3 d_icpp2 d_icpp1 d_icpp0
+ d_icpi3 d_icpi2 d_icpi1 d_icpi0 d_n3 d_n2 d_n1 d_n0 d_band2 d_band1 d_band0] ctrl
.model ctrl d_cosim(simulation="./ebb_ctrl_cosim.so" delay=10p)
Aout [d_done d_rd7 d_rd6 d_rd5 d_rd4 d_rd3 d_rd2 d_rd1 d_rd0
+ d_cal_fail d_lol d_locked d_pfd_en d_vint_rst d_icpp3 d_icpp2 d_icpp1 d_icpp0
+ d_icpi3 d_icpi2 d_icpi1 d_icpi0 d_n3 d_n2 d_n1 d_n0 d_band2 d_band1 d_band0]
+ [done rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0 cal_fail lol locked pfd_en vint_rst icpp3 icpp2 icpp1 icpp0
+ icpi3 icpi2 icpi1 icpi0 n3 n2 n1 n0 band2 band1 band0] dac
.model dac dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=100p)

.tran 0.5n 3.5u
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata wiring.txt v(ref_a) v(band2) v(band1) v(band0) v(n3) v(n2) v(n1) v(n0) v(icpi3) v(icpi2)
+ v(icpi1) v(icpi0) v(icpp3) v(icpp2) v(icpp1) v(icpp0) v(vint_rst) v(pfd_en) v(locked) v(lol)
+ v(cal_fail) v(rd7) v(rd6) v(rd5) v(rd4) v(rd3) v(rd2) v(rd1) v(rd0) v(done)
.endc
.end
