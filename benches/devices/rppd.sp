rppd: resistance of rppd units over temperature at a forced {current} A, {corner}
{libraries}
{units}
.control
{osdi}
set num_threads=1
dc temp {t_low} {t_high} {t_step}
set wr_singlescale
set wr_vecnames
wrdata rppd.txt {vectors}
.endc
.end
