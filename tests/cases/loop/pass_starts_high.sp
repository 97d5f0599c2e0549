* loop deck pass stops case pass_starts_high.sp: FB starts high, falls at 3 ns and rises at 8 ns + k 10 ns
Vsup vdd_ip 0 1.8
Vfbs fbs 0 pulse(1.8 0 3n 200p 200p 4.8n 10n)
Rfb fbs fb 1k
Cfb fb 0 20f
.save v(fb) v(vdd_ip)
.options method=trap
.control
set num_threads=1
set numdgt=12
stop when time > 0
tran 25p 80n
let vth = v(vdd_ip)[0]/2
set vth_s = $&vth
let tpass_c = 80e-9
set tpass_s = $&tpass_c
* @PASS_STOPS@
let tend = time[length(time)-1]
print tend
meas tran s2 when v(fb)=$vth_s rise=2
meas tran s4 when v(fb)=$vth_s rise=4
print s2
print s4
reset
tran 25p 80n
meas tran w2 when v(fb)=$vth_s rise=2
meas tran w4 when v(fb)=$vth_s rise=4
print w2
print w4
.endc
.end
