tc: VREF over -40...125 C
Xdut vdd 0 vref ibias bandgap
Vdd vdd 0 {vdd}
Vbias ibias 0 0.6
.nodeset v(xdut.a)=0.62 v(xdut.b)=0.62 v(xdut.e)=0.56 v(xdut.xres.j)=0.62 v(vref)=0.62
.control
* two sweeps out from 27 C: ngspice's op at -40 C fails from every guess tried
dc temp 27 -40 -1
let cold_v = v(vref)
dc temp 27 125 1
if length(dc1.cold_v) + length(v(vref)) <> 68 + 99
  echo "tc: a sweep stopped short of -40 or 125 C"
  quit 1
end
let hot_v = v(vref)
let vref_cold = dc1.cold_v[67]
let vref_hot = hot_v[98]
let vref_max = vecmax(hot_v)
let vref_min = vecmin(hot_v)
let turning_c = 27
if vecmax(dc1.cold_v) > vref_max
  let vref_max = vecmax(dc1.cold_v)
end
if vecmin(dc1.cold_v) < vref_min
  let vref_min = vecmin(dc1.cold_v)
end
* turning point: the temperature of the highest VREF, in 1 C steps out from 27 C
let j = 0
while j < 68
  if dc1.cold_v[j] = vref_max
    let turning_c = 27 - j
  end
  let j = j + 1
end
let j = 0
while j < 99
  if hot_v[j] = vref_max
    let turning_c = 27 + j
  end
  let j = j + 1
end
let tc_ppm = (vref_max - vref_min) / ((vref_max + vref_min) / 2) / 165 * 1e6
print tc_ppm vref_max vref_min vref_cold vref_hot turning_c
.endc
.end
