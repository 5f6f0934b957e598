mos_noise: {model} input-referred gate noise at VDS = {vds} V and fixed ID, {corner}, {temp} C
{libraries}
.temp {temp}
* Each replica Xr has its drain held at VDS and its gate node fed by a current source and by an F source
* that takes out the replica's own ID, so the node settles where ID equals the forced current. The op
* below copies that gate voltage onto the V source of the device under test, whose drain current a
* 1-ohm H source turns into the noise output.
{devices}
.control
set num_threads=1
{osdi}
set sqrnoise
set wr_singlescale
set wr_vecnames
set appendwrite
op
{gates}
{runs}
.endc
.end
