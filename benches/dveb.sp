dveb: dVEB of the 1:8 HBT array over -40...125 C
* Equal currents into Q1 (k diode-connected units) and Q2 (8k units) of hbt_array; both emitters
* and the substrate on VSS. The temperature sweep runs inside the deck; the deck writes the
* table T, dVEB to dveb.txt in its run folder, and `python -m aubry dveb` (the bench's post)
* gives the least-squares slope against k/q ln 8 as slope_err_pct.
* ibr is the branch current of the architecture's design point (2 uA; 0.125 uA a Q1 unit at k = 16).
.param ibr = 2u
Vss vss 0 0
Xdut q1 q2 vss hbt_array
I1 0 q1 {ibr}
I2 0 q2 {ibr}
.control
dc temp -40 125 5
let dveb = v(q1) - v(q2)
wrdata dveb.txt dveb
meas dc dveb_27c_v find dveb at=27
meas dc veb1_27c_v find v(q1) at=27
.endc
.end
