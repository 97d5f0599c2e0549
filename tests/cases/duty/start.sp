* duty start test case: the bench's start lines on a known point (supply @VDD@ V, temperature @TEMP@ C), no circuit
V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
let vlo = 0.9
let vtop = 0.45
let dirb = 0
let ds_vdd = @VDD@
let ds_temp = @TEMP@
op
* @DUTY_START@
let st_vint = vt
let st_band = b
let st_dvc = dvcv
let st_slope = slope
let st_pend = tab_pend
let st_tab_band = tab_b
let st_tab_vint = tab_v
print st_vint
print st_band
print st_dvc
print st_slope
print st_pend
print st_tab_band
print st_tab_vint
.endc
.end
