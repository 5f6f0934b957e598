rppd_mismatch: rppd unit pairs at a forced {current} A, one draw of rsh, w and l a unit
{libraries}
.option seed={seed}
.temp {temp}
Vsweep sweep 0 0
{units}
.control
{osdi}
set num_threads=1
dc vsweep 0 0 1
set wr_singlescale
set wr_vecnames
wrdata rppd_mismatch.txt {vectors}
.endc
.end
