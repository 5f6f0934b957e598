bias: device figures at the operating point, in a copy that finds each device by its nets
* python -m aubry bias writes the copy: one role's atoms take the schematic's names (XMI1_0, ...), and
* VQ1 reads the current of Q1's collectors. IBIAS sinks into a diode-like 0.6 V.
Xdut vdd 0 vref ibias bandgap
Vdd vdd 0 {vdd}
Vbias ibias 0 0.6
.nodeset v(xdut.a)=0.62 v(xdut.b)=0.62 v(xdut.e)=0.56 v(xdut.xres.j)=0.62 v(vref)=0.62
.control
save all
save @n.xdut.xmpa_0.nsg13_lv_nmos[ige] @n.xdut.xmpa_0.nsg13_lv_nmos[ids] @n.xdut.xmpb_0.nsg13_lv_nmos[ige] @n.xdut.xmpb_0.nsg13_lv_nmos[ids]
save @n.xdut.xmt_0.nsg13_lv_nmos[ige] @n.xdut.xmt_0.nsg13_lv_nmos[ids] @n.xdut.xmsd_0.nsg13_lv_nmos[ige] @n.xdut.xmsd_0.nsg13_lv_nmos[ids]
save @n.xdut.xmsn_0.nsg13_lv_nmos[ige] @n.xdut.xmsn_0.nsg13_lv_nmos[ids] @n.xdut.xmi1_0.nsg13_lv_pmos[ige] @n.xdut.xmi1_0.nsg13_lv_pmos[ids]
save @n.xdut.xmld_0.nsg13_lv_pmos[ige] @n.xdut.xmld_0.nsg13_lv_pmos[ids]
save @n.xdut.xmlc_0.nsg13_lv_pmos[ige] @n.xdut.xmlc_0.nsg13_lv_pmos[ids] @n.xdut.xmsp_0.nsg13_lv_pmos[ige] @n.xdut.xmsp_0.nsg13_lv_pmos[ids]
save @n.xdut.xmsn_0.nsg13_lv_nmos[vdss]
save @n.xdut.xmi1_0.nsg13_lv_pmos[vdss] @n.xdut.xmi2_0.nsg13_lv_pmos[vdss] @n.xdut.xmi3_0.nsg13_lv_pmos[vdss] @n.xdut.xmib0_0.nsg13_lv_pmos[vdss]
* as in op, the point is reached in 1 C steps from near 27 C
let target = $temp
if target < 27.5
  dc temp 28 $temp -1
else
  dc temp 26 $temp 1
end
let n = length(v(vref)) - 1
if n <> abs(target - 27) + 1
  echo "bias: the sweep stopped short of the run's temperature"
  quit 1
end
let iq1_ua = i(v.xdut.vq1)[n] * 1e6
* the mirrors' VDD - VSG is V(G); the second stage's least output is its VDSAT
let headroom_mv = (v(xdut.g)[n] - @n.xdut.xmsn_0.nsg13_lv_nmos[vdss][n]) * 1e3
* each mirror's VDD - V(drain) - VDSAT; I3 drains into VREF
let mirror_i1_mv = (v(vdd)[n] - v(xdut.a)[n] - @n.xdut.xmi1_0.nsg13_lv_pmos[vdss][n]) * 1e3
let mirror_i2_mv = (v(vdd)[n] - v(xdut.b)[n] - @n.xdut.xmi2_0.nsg13_lv_pmos[vdss][n]) * 1e3
let mirror_i3_mv = (v(vdd)[n] - v(vref)[n] - @n.xdut.xmi3_0.nsg13_lv_pmos[vdss][n]) * 1e3
let mirror_ibias_mv = (v(vdd)[n] - v(ibias)[n] - @n.xdut.xmib0_0.nsg13_lv_pmos[vdss][n]) * 1e3
let vdsat_i3_mv = @n.xdut.xmi3_0.nsg13_lv_pmos[vdss][n] * 1e3
let vref_v = v(vref)[n]
* largest gate current over its device's drain current
let gate_fraction = 0
let f = abs(@n.xdut.xmpa_0.nsg13_lv_nmos[ige][n] / @n.xdut.xmpa_0.nsg13_lv_nmos[ids][n])
if f > gate_fraction
  let gate_fraction = f
end
let f = abs(@n.xdut.xmpb_0.nsg13_lv_nmos[ige][n] / @n.xdut.xmpb_0.nsg13_lv_nmos[ids][n])
if f > gate_fraction
  let gate_fraction = f
end
let f = abs(@n.xdut.xmt_0.nsg13_lv_nmos[ige][n] / @n.xdut.xmt_0.nsg13_lv_nmos[ids][n])
if f > gate_fraction
  let gate_fraction = f
end
let f = abs(@n.xdut.xmsd_0.nsg13_lv_nmos[ige][n] / @n.xdut.xmsd_0.nsg13_lv_nmos[ids][n])
if f > gate_fraction
  let gate_fraction = f
end
let f = abs(@n.xdut.xmsn_0.nsg13_lv_nmos[ige][n] / @n.xdut.xmsn_0.nsg13_lv_nmos[ids][n])
if f > gate_fraction
  let gate_fraction = f
end
let f = abs(@n.xdut.xmi1_0.nsg13_lv_pmos[ige][n] / @n.xdut.xmi1_0.nsg13_lv_pmos[ids][n])
if f > gate_fraction
  let gate_fraction = f
end
let f = abs(@n.xdut.xmld_0.nsg13_lv_pmos[ige][n] / @n.xdut.xmld_0.nsg13_lv_pmos[ids][n])
if f > gate_fraction
  let gate_fraction = f
end
let f = abs(@n.xdut.xmlc_0.nsg13_lv_pmos[ige][n] / @n.xdut.xmlc_0.nsg13_lv_pmos[ids][n])
if f > gate_fraction
  let gate_fraction = f
end
let f = abs(@n.xdut.xmsp_0.nsg13_lv_pmos[ige][n] / @n.xdut.xmsp_0.nsg13_lv_pmos[ids][n])
if f > gate_fraction
  let gate_fraction = f
end
print vref_v iq1_ua headroom_mv gate_fraction
print mirror_i1_mv mirror_i2_mv mirror_i3_mv mirror_ibias_mv vdsat_i3_mv
.endc
.end
