line: VREF at 1.32 V less VREF at 1.08 V
* IBIAS sinks into a diode-like 0.6 V
Xdut vdd 0 vref ibias bandgap
Vdd vdd 0 {vdd}
Vbias ibias 0 0.6
.nodeset v(xdut.a)=0.62 v(xdut.b)=0.62 v(xdut.e)=0.56 v(xdut.xres.j)=0.62 v(vref)=0.62
.control
* as in op, each point is reached in 1 C steps from near 27 C, at the row's two supplies, which the
* specification fixes
let target = $temp
let steps = abs(target - 27) + 1
foreach supply 1.08 1.32
  alter vdd dc = $supply
  if target < 27.5
    dc temp 28 $temp -1
  else
    dc temp 26 $temp 1
  end
  if length(v(vref)) - 1 <> dc1.steps
    echo "line: the sweep at $supply stopped short of the run's temperature"
    quit 1
  end
end
let vref_low_v = dc1.vref[dc1.steps]
let vref_high_v = dc2.vref[dc1.steps]
let dv_signed_mv = (vref_high_v - vref_low_v) * 1e3
let dv_mv = abs(dv_signed_mv)
print vref_low_v vref_high_v dv_signed_mv dv_mv
.endc
.end
