psrr by a transient: a 10 mV sine at 10 kHz on VDD
Xdut vdd 0 vref ibias bandgap
Vdd vdd 0 dc {vdd} sin({vdd} 10m 10k)
Vbias ibias 0 0.6
.nodeset v(xdut.a)=0.62 v(xdut.b)=0.62 v(xdut.e)=0.56 v(xdut.xres.j)=0.62 v(vref)=0.62
.option method=gear reltol=1e-5 abstol=1e-14 vntol=1e-9
.control
tran 0.2u 0.6m 0 0.2u
set wr_singlescale
wrdata sine.txt v(vdd) v(vref)
.endc
.end
