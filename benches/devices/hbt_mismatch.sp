hbt_mismatch: VEB spread of npn13G2 units, one alone and n in parallel
{libraries}
.option seed={seed}
.temp {temp}
Vsweep sweep 0 0
{groups}
.control
set num_threads=1
dc vsweep 0 0 1
set wr_singlescale
set wr_vecnames
wrdata hbt_mismatch.txt {vectors}
.endc
.end
