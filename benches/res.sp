res: R1 and the ratios B and M of the rppd strings, from four copies fed apart
.param iin = 1u
* R1 from B to E
X1 a1 b1 e1 vref1 vss1 res_array
I1 0 b1 {iin}
V1 e1 0 0
* R2 + R3 from A to B
X2 a2 b2 e2 vref2 vss2 res_array
I2 0 a2 {iin}
V2 b2 0 0
* R2 and the shared units from A to VREF
X3 a3 b3 e3 vref3 vss3 res_array
I3 0 a3 {iin}
V3 vref3 0 0
* R4 from VREF to VSS
X4 a4 b4 e4 vref4 vss4 res_array
I4 0 vref4 {iin}
V4 vss4 0 0
* the substrate of the first two copies sees 1 Gohm so that it does not float
Rf1 vss1 0 1g
Rf2 vss2 0 1g
.control
op
let r1 = v(b1) / 1u
let r23 = v(a2) / 1u
let r2j = v(a3) / 1u
let r4 = v(vref4) / 1u
* n2 units of R2 in the core: its own ones and twice the shared ones, (R2 + R3) / 2 + 2 RJ
let r2 = 2 * r2j - r23 / 2
let r1_kohm = r1 / 1000
let b_units = r2 / r1
let m_units = r4 / r1
print r1_kohm
print b_units
print m_units
.endc
.end
