op: operating point of the reference
* IBIAS sinks into a diode-like 0.6 V
Xdut vdd 0 vref ibias bandgap
Vdd vdd 0 {vdd}
Vbias ibias 0 0.6
.nodeset v(xdut.a)=0.62 v(xdut.b)=0.62 v(xdut.e)=0.56 v(xdut.j)=0.62 v(vref)=0.62
.control
* probes name the schematic's devices: one atom of each amplifier and mirror role, every Q1 unit
save all
save @q.xdut.xarray.xq1_0.qnpn13g2[ic] @q.xdut.xarray.xq1_1.qnpn13g2[ic] @q.xdut.xarray.xq1_2.qnpn13g2[ic] @q.xdut.xarray.xq1_3.qnpn13g2[ic]
save @q.xdut.xarray.xq1_4.qnpn13g2[ic] @q.xdut.xarray.xq1_5.qnpn13g2[ic] @q.xdut.xarray.xq1_6.qnpn13g2[ic] @q.xdut.xarray.xq1_7.qnpn13g2[ic]
save @q.xdut.xarray.xq1_8.qnpn13g2[ic] @q.xdut.xarray.xq1_9.qnpn13g2[ic] @q.xdut.xarray.xq1_10.qnpn13g2[ic] @q.xdut.xarray.xq1_11.qnpn13g2[ic]
save @q.xdut.xarray.xq1_12.qnpn13g2[ic] @q.xdut.xarray.xq1_13.qnpn13g2[ic] @q.xdut.xarray.xq1_14.qnpn13g2[ic] @q.xdut.xarray.xq1_15.qnpn13g2[ic]
save @n.xdut.xmpa_0.nsg13_lv_nmos[ige] @n.xdut.xmpa_0.nsg13_lv_nmos[ids] @n.xdut.xmpb_0.nsg13_lv_nmos[ige] @n.xdut.xmpb_0.nsg13_lv_nmos[ids]
save @n.xdut.xmt_0.nsg13_lv_nmos[ige] @n.xdut.xmt_0.nsg13_lv_nmos[ids] @n.xdut.xmsd_0.nsg13_lv_nmos[ige] @n.xdut.xmsd_0.nsg13_lv_nmos[ids]
save @n.xdut.xmsn_0.nsg13_lv_nmos[ige] @n.xdut.xmsn_0.nsg13_lv_nmos[ids] @n.xdut.xmi1_0.nsg13_lv_pmos[ige] @n.xdut.xmi1_0.nsg13_lv_pmos[ids]
save @n.xdut.xmld_0.nsg13_lv_pmos[ige] @n.xdut.xmld_0.nsg13_lv_pmos[ids]
save @n.xdut.xmlc_0.nsg13_lv_pmos[ige] @n.xdut.xmlc_0.nsg13_lv_pmos[ids] @n.xdut.xmsp_0.nsg13_lv_pmos[ige] @n.xdut.xmsp_0.nsg13_lv_pmos[ids]
save @n.xdut.xmsn_0.nsg13_lv_nmos[vdss]
save @n.xdut.xmi1_0.nsg13_lv_pmos[vdss] @n.xdut.xmi2_0.nsg13_lv_pmos[vdss] @n.xdut.xmi3_0.nsg13_lv_pmos[vdss] @n.xdut.xmib0_0.nsg13_lv_pmos[vdss]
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
let iq1 = 0
let iq1 = iq1 + @q.xdut.xarray.xq1_0.qnpn13g2[ic][n] + @q.xdut.xarray.xq1_1.qnpn13g2[ic][n] + @q.xdut.xarray.xq1_2.qnpn13g2[ic][n] + @q.xdut.xarray.xq1_3.qnpn13g2[ic][n]
let iq1 = iq1 + @q.xdut.xarray.xq1_4.qnpn13g2[ic][n] + @q.xdut.xarray.xq1_5.qnpn13g2[ic][n] + @q.xdut.xarray.xq1_6.qnpn13g2[ic][n] + @q.xdut.xarray.xq1_7.qnpn13g2[ic][n]
let iq1 = iq1 + @q.xdut.xarray.xq1_8.qnpn13g2[ic][n] + @q.xdut.xarray.xq1_9.qnpn13g2[ic][n] + @q.xdut.xarray.xq1_10.qnpn13g2[ic][n] + @q.xdut.xarray.xq1_11.qnpn13g2[ic][n]
let iq1 = iq1 + @q.xdut.xarray.xq1_12.qnpn13g2[ic][n] + @q.xdut.xarray.xq1_13.qnpn13g2[ic][n] + @q.xdut.xarray.xq1_14.qnpn13g2[ic][n] + @q.xdut.xarray.xq1_15.qnpn13g2[ic][n]
let iq1_ua = iq1 * 1e6
* the mirrors' VDD - VSG is V(G); the second stage's least output is its VDSAT
let headroom_mv = (v(xdut.g)[n] - @n.xdut.xmsn_0.nsg13_lv_nmos[vdss][n]) * 1e3
* each mirror's VDD - V(drain) - VDSAT; I3 drains into VREF
let mirror_i1_mv = (v(vdd)[n] - v(xdut.a)[n] - @n.xdut.xmi1_0.nsg13_lv_pmos[vdss][n]) * 1e3
let mirror_i2_mv = (v(vdd)[n] - v(xdut.b)[n] - @n.xdut.xmi2_0.nsg13_lv_pmos[vdss][n]) * 1e3
let mirror_i3_mv = (v(vdd)[n] - v(vref)[n] - @n.xdut.xmi3_0.nsg13_lv_pmos[vdss][n]) * 1e3
let mirror_ibias_mv = (v(vdd)[n] - v(ibias)[n] - @n.xdut.xmib0_0.nsg13_lv_pmos[vdss][n]) * 1e3
let vdsat_i3_mv = @n.xdut.xmi3_0.nsg13_lv_pmos[vdss][n] * 1e3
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
print vref_v idd_ua ibias_ua iq1_ua headroom_mv gate_fraction
print mirror_i1_mv mirror_i2_mv mirror_i3_mv mirror_ibias_mv vdsat_i3_mv
.endc
.end
