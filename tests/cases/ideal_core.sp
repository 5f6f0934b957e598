ideal_core: Banba core at tt with an ideal amplifier and ideal mirrors
{libraries}

* amplifier
* Nothing else loads ctl, so its current balance holds V(p) = V(b) and V(a) - V(b) = V(Voffset).
Voffset a p 0
Gamp 0 ctl p b 1

* mirrors, 1 uA a volt of ctl
Vmirror 0 s 0
B1 s a i = 1u * max(v(ctl), 0)
B2 0 b i = 1u * max(v(ctl), 0)
B3 0 vref i = 1u * max(v(ctl), 0)

* start-up
* The core also balances with no current, and with negative mirror currents. Bstart lifts ctl while the
* mirrors carry less than {startup} uA and is off at the operating point.
Bstart 0 ctl i = 1u * max({startup} - v(ctl), 0)

* core
{units}

* Without the nodeset ngspice loses the operating point within the first steps of the temperature sweep.
.nodeset v(ctl)={guess}

.control
{osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
dc temp -40 125 5
wrdata sweep.txt v(vref) v(a) v(b) i(vmirror)
option temp={t0}
dc voffset -{offset} {offset} {offset}
wrdata offset.txt v(vref) v(a) v(b) i(vmirror)
.endc
.end
