op: operating point of the reference
* IBIAS sinks into a diode-like 0.6 V
Xdut vdd 0 vref ibias bandgap
Vdd vdd 0 {vdd}
Vbias ibias 0 0.6
.nodeset v(xdut.a)=0.62 v(xdut.b)=0.62 v(xdut.e)=0.56 v(xdut.xres.j)=0.62 v(vref)=0.62
.control
* ngspice's op at -40 C fails from every guess tried: the point is reached in 1 C steps from near 27 C
let target = $temp
if target < 27.5
  dc temp 28 $temp -1
else
  dc temp 26 $temp 1
end
let n = length(v(vref)) - 1
if n <> abs(target - 27) + 1
  echo "op: the sweep stopped short of the run's temperature"
  quit 1
end
let vref_v = v(vref)[n]
let idd_ua = -i(vdd)[n] * 1e6
let ibias_ua = i(vbias)[n] * 1e6
print vref_v idd_ua ibias_ua
.endc
.end
