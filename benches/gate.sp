gate: the supply current, the input pair's gate current, and VREF's shift for 1 nA drawn from A and from B
* One atom of each side is probed on the schematic (Xpair's XMPA_0 and XMPB_0); the study counts the atoms.
* The pair's few pA move VREF by less than the solver's tolerance, so VREF's sensitivity is taken at 1 nA.
Xdut vdd 0 vref ibias bandgap
Vdd vdd 0 {vdd}
Vbias ibias 0 0.6
Ia xdut.a 0 0
Ib xdut.b 0 0
.nodeset v(xdut.a)=0.62 v(xdut.b)=0.62 v(xdut.e)=0.56 v(xdut.xres.j)=0.62 v(vref)=0.62
.control
save all
save @n.xdut.xpair.xmpa_0.nsg13_lv_nmos[ige] @n.xdut.xpair.xmpa_0.nsg13_lv_nmos[ids]
save @n.xdut.xpair.xmpb_0.nsg13_lv_nmos[ige] @n.xdut.xpair.xmpb_0.nsg13_lv_nmos[ids]
* as in op, the point is reached in 1 C steps from near 27 C
let target = $temp
if target < 27.5
  dc temp 28 $temp -1
else
  dc temp 26 $temp 1
end
let n = length(v(vref)) - 1
if n <> abs(target - 27) + 1
  echo "gate: the sweep stopped short of the run's temperature"
  quit 1
end
let vref_v = v(vref)[n]
let idd_ua = -i(vdd)[n] * 1e6
let atom_a_pa = @n.xdut.xpair.xmpa_0.nsg13_lv_nmos[ige][n] * 1e12
let atom_b_pa = @n.xdut.xpair.xmpb_0.nsg13_lv_nmos[ige][n] * 1e12
let atom_fraction = abs(@n.xdut.xpair.xmpa_0.nsg13_lv_nmos[ige][n] / @n.xdut.xpair.xmpa_0.nsg13_lv_nmos[ids][n])
alter ia dc = 1n
alter ib dc = 1n
if target < 27.5
  dc temp 28 $temp -1
else
  dc temp 26 $temp 1
end
let m = length(v(vref)) - 1
if m <> dc1.n
  echo "gate: the sweep with 1 nA drawn stopped short of the run's temperature"
  quit 1
end
let drawn_v = v(vref)[m]
let sensitivity_kohm = (drawn_v - dc1.vref_v) / 1e-9 / 1e3
* the first sweep's figures, taken into this plot so that they print under their own names
let vref_v = dc1.vref_v
let idd_ua = dc1.idd_ua
let atom_a_pa = dc1.atom_a_pa
let atom_b_pa = dc1.atom_b_pa
let atom_fraction = dc1.atom_fraction
print vref_v idd_ua atom_a_pa atom_b_pa atom_fraction sensitivity_kohm
.endc
.end
