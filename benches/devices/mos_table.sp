mos_table: {model} ID, gm, gds over VGS, VDS, VSB and L, {corner}, {temp} C
{libraries}
.temp {temp}
Vg {gate} dc 0
Vd {drain} dc 0
Vb {bulk} dc 0
{devices}
.control
set num_threads=1
{osdi}
save {vectors}
set wr_singlescale
set wr_vecnames
set appendwrite
foreach vsb {vsb}
alter vb dc = $vsb
dc vg 0 {vgs_stop} {vgs_step} vd 0 {vds_stop} {vds_step}
wrdata {output} {vectors}
destroy all
end
.endc
.end
