dveb: dVEB of the 1:8 HBT array over -40...125 C
* 2 uA a branch: 0.125 uA a Q1 unit at k = 16
.param ibr = 2u
Vss vss 0 0
Xdut q1 q2 vss hbt_array
I1 0 q1 {ibr}
I2 0 q2 {ibr}
.control
dc temp -40 125 5
let dveb = v(q1) - v(q2)
* table for the bench's post (aubry dveb)
wrdata dveb.txt dveb
meas dc dveb_27c_v find dveb at=27
meas dc veb1_27c_v find v(q1) at=27
.endc
.end
