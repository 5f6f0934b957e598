ideal_core: Banba core at tt with an ideal amplifier and ideal mirrors
{libraries}

* amplifier
* Nothing else loads ctl, so its current balance holds V(p) = V(b) and V(a) - V(b) = V(Voffset).
Voffset a p 0 ac 1
Gamp 0 ctl p b 1

* mirrors, 1 uA a volt of ctl
Vmirror 0 s 0
B1 s a i = 1u * max(v(ctl), 0) * (1 + v(scale1))
B2 0 b i = 1u * max(v(ctl), 0) * (1 + v(scale2))
B3 0 vref i = 1u * max(v(ctl), 0) * (1 + v(scale3))

* mirror errors
Vscale1 scale1 0 0
Vscale2 scale2 0 0
Vscale3 scale3 0 0

* start-up
* The core also balances with no current, and with negative mirror currents. Bstart lifts ctl while the
* mirrors carry less than {startup} uA and is off at the operating point.
Bstart 0 ctl i = 1u * max({startup} - v(ctl), 0)

* veb errors
Vveb1 emitter1 0 0
Vveb2 emitter2 0 0

* core
{units}

* Without the nodeset ngspice loses the operating point within the first steps of the temperature sweep.
.nodeset v(ctl)={guess}
* From scratch at 80 and 100 C ngspice finds no operating point, the VBIC self-heating nodes going to NaN,
* unless they start at no temperature rise.
{thermal}

.control
{osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
dc temp -40 125 5
wrdata sweep.txt v(vref) v(a) v(b) i(vmirror)
option temp={t0}
dc voffset -{offset_span} {offset_span} {offset}
wrdata offset.txt v(vref) v(a) v(b) i(vmirror)

* gains at t0, one block a source
* The first point of a sweep is found from scratch and can sit 20 uV off, so it only leads into the points
* the gains are taken from.
set appendwrite
dc vscale1 -{span} {span} {step}
wrdata gains.txt v(vref) v(a) v(b) i(vmirror)
dc vscale2 -{span} {span} {step}
wrdata gains.txt v(vref) v(a) v(b) i(vmirror)
dc vscale3 -{span} {span} {step}
wrdata gains.txt v(vref) v(a) v(b) i(vmirror)
dc vveb1 -{span} {span} {step}
wrdata gains.txt v(vref) v(a) v(b) i(vmirror)
dc vveb2 -{span} {span} {step}
wrdata gains.txt v(vref) v(a) v(b) i(vmirror)

* noise
* The spectrum is the first of the two plots noise makes, so it is the one before the current plot.
option temp={noise_c}
set sqrnoise
noise v(vref) voffset dec 1 {flicker_hz} {white_hz}
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end
