startup: VREF after a 10 us supply ramp from a zero state
* IBIAS into 240 kOhm, near the 0.6 V of a diode load at the mirror current
Xdut vdd 0 vref ibias bandgap
Vdd vdd 0 pwl(0 0 10u {vdd})
Rbias ibias 0 240k
* trapezoidal steps fail in the HBTs near the end of the ramp, and so do gear steps over 0.1 us or
* at the default reltol; at sf, 1.08 V and 27 C the step also collapsed at 9.4 us with the default abstol
.option method=gear reltol=1e-4 abstol=1e-13
.control
save v(vref) v(vdd)
save @q.xdut.xarray.xq1_0.qnpn13g2[ic] @q.xdut.xarray.xq1_1.qnpn13g2[ic] @q.xdut.xarray.xq1_2.qnpn13g2[ic] @q.xdut.xarray.xq1_3.qnpn13g2[ic]
save @q.xdut.xarray.xq1_4.qnpn13g2[ic] @q.xdut.xarray.xq1_5.qnpn13g2[ic] @q.xdut.xarray.xq1_6.qnpn13g2[ic] @q.xdut.xarray.xq1_7.qnpn13g2[ic]
save @q.xdut.xarray.xq1_8.qnpn13g2[ic] @q.xdut.xarray.xq1_9.qnpn13g2[ic] @q.xdut.xarray.xq1_10.qnpn13g2[ic] @q.xdut.xarray.xq1_11.qnpn13g2[ic]
save @q.xdut.xarray.xq1_12.qnpn13g2[ic] @q.xdut.xarray.xq1_13.qnpn13g2[ic] @q.xdut.xarray.xq1_14.qnpn13g2[ic] @q.xdut.xarray.xq1_15.qnpn13g2[ic]
tran 0.1u 1000u 0 0.1u uic
let n = length(v(vref)) - 1
let run_us = time[n] * 1e6
if run_us < 999.9
  echo "startup: the transient stopped at $&run_us us"
  quit 1
end
let vref_end_v = v(vref)[n]
let iq1 = 0
let iq1 = iq1 + @q.xdut.xarray.xq1_0.qnpn13g2[ic] + @q.xdut.xarray.xq1_1.qnpn13g2[ic] + @q.xdut.xarray.xq1_2.qnpn13g2[ic] + @q.xdut.xarray.xq1_3.qnpn13g2[ic]
let iq1 = iq1 + @q.xdut.xarray.xq1_4.qnpn13g2[ic] + @q.xdut.xarray.xq1_5.qnpn13g2[ic] + @q.xdut.xarray.xq1_6.qnpn13g2[ic] + @q.xdut.xarray.xq1_7.qnpn13g2[ic]
let iq1 = iq1 + @q.xdut.xarray.xq1_8.qnpn13g2[ic] + @q.xdut.xarray.xq1_9.qnpn13g2[ic] + @q.xdut.xarray.xq1_10.qnpn13g2[ic] + @q.xdut.xarray.xq1_11.qnpn13g2[ic]
let iq1 = iq1 + @q.xdut.xarray.xq1_12.qnpn13g2[ic] + @q.xdut.xarray.xq1_13.qnpn13g2[ic] + @q.xdut.xarray.xq1_14.qnpn13g2[ic] + @q.xdut.xarray.xq1_15.qnpn13g2[ic]
let iq1_end_ua = iq1[n] * 1e6
* the first time after which VREF stays within 1 % of its final value
let outside = abs(v(vref) - vref_end_v) gt 0.01 * abs(vref_end_v)
let k = n
while k > 0
  if outside[k - 1] > 0
    break
  end
  let k = k - 1
end
let t_inside_us = time[k] * 1e6
print run_us vref_end_v iq1_end_ua t_inside_us
.endc
.end
