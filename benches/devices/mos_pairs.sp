mos_pairs: {kind} pairs in the linear region, gate swept at fixed drain voltage
{libraries}
.option seed={seed}
.temp {temp}
Vgate gate 0 0
Vdrain drain 0 {vds}
{devices}
.control
{osdi}
set num_threads=1
dc vgate 0 {top} {step}
set wr_singlescale
set wr_vecnames
wrdata {output} {vectors}
.endc
.end
