mos_pair_vgs: diode-connected {kind} pairs at equal forced current
{libraries}
.option seed={seed}
.temp {temp}
* every diode current is 1 S times v(force)
Vforce force 0 0
{devices}
.control
{osdi}
set num_threads=1
dc vforce {low} {high} {step}
set wr_singlescale
set wr_vecnames
wrdata {output} {vectors}
.endc
.end
