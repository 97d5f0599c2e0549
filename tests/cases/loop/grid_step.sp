* loop deck time-step grid case grid_step.sp: a slow node, the grid's windows 20 to 25 ns and 60 to
* 61 ns at 5 ps, the step bound 25 ps elsewhere
Vs s 0 sin(0 1 10meg)
Rs s n 1k
Cn n 0 1p
* grid: none
.save v(n)
.options method=trap
.control
set num_threads=1
tran 25p 100n
set wr_singlescale
set wr_vecnames
wrdata grid_points.txt v(n)
.endc
.end
