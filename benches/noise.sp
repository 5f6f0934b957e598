noise: output noise of VREF from 10 Hz to 100 kHz
Xdut vdd 0 vref ibias bandgap
Vdd vdd 0 {vdd} ac 1
Vbias ibias 0 0.6
* ngspice 45 has no .noise with KLU, which signoff/bandgap.toml sets for the extracted netlist
.option sparse
.control
* one summary point a frequency keeps every device's spectrum for the grouping
noise v(vref) vdd dec 20 10 100k 1
let vn_uvrms = noise2.onoise_total * 1e6
print vn_uvrms
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
