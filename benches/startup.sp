startup: VREF after a 10 us supply ramp from a zero state
* 300 us, three times the row's limit: a reference that settles later fails the row either way
* python -m aubry startup writes the copy, with VQ1 in series with Q1's collectors
* IBIAS into 240 kOhm, near the 0.6 V of a diode load at the mirror current
Xdut vdd 0 vref ibias bandgap
Vdd vdd 0 pwl(0 0 10u {vdd})
Rbias ibias 0 240k
* Trapezoidal steps fail in the HBTs near the end of the ramp, and so do gear steps over 0.1 us. With
* the HBTs' self-heating on, the step collapsed at 8.3 to 9.5 us at four crossings at reltol 1e-4, with
* itl4 = 100, maxord = 2 or abstol = 1e-15 as well (design review, L2).
.option method=gear reltol=1e-5 abstol=1e-13
.control
save v(vref) v(vdd) v.xdut.vq1#branch
tran 0.1u 300u 0 0.1u uic
let n = length(v(vref)) - 1
let run_us = time[n] * 1e6
if run_us < 299.9
  echo "startup: the transient stopped at $&run_us us"
  quit 1
end
let vref_end_v = v(vref)[n]
let iq1_end_ua = i(v.xdut.vq1)[n] * 1e6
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
