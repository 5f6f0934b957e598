mos_gate: {model} gate and drain current over VGS, W and L at VDS = {vds} V, {corner}, {temp} C
{libraries}
.temp {temp}
Vg {gate} dc 0
Vd {drain} dc {vds}
{devices}
.control
set num_threads=1
{osdi}
save {vectors}
dc vg 0 {vgs_stop} {vgs_step}
set wr_singlescale
set wr_vecnames
wrdata {output} {vectors}
.endc
.end
