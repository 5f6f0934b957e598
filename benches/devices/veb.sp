veb: VEB of diode-connected npn13G2 units over temperature and current
{libraries}
{units}
.control
set num_threads=1
dc temp {t_low} {t_high} {t_step}
set wr_singlescale
set wr_vecnames
wrdata veb.txt {vectors}
.endc
.end
