psrr: rejection of the supply at VREF, 10 kHz
* IBIAS sinks into a diode-like 0.6 V
Xdut vdd 0 vref ibias bandgap
Vdd vdd 0 {vdd} ac 1
Vbias ibias 0 0.6
.control
ac lin 1 10k 10k
let gain_db = db(v(vref))
let psrr_db = -gain_db
print gain_db psrr_db
.endc
.end
