* the output device drawn in two halves: two devices have its nets
.subckt bandgap VDD VSS VREF IBIAS
X0 A G VDD VDD sg13_lv_pmos w=1.5u l=10u
X1 B G VDD VDD sg13_lv_pmos w=1.5u l=10u
X2 VREF G VDD VDD sg13_lv_pmos w=1.5u l=10u
X3 NB G VDD VDD sg13_lv_pmos w=1.5u l=10u
X4 D1 D1 VDD VDD sg13_lv_pmos w=10u l=5u
X5 C D1 VDD VDD sg13_lv_pmos w=10u l=5u
X6 G C VDD VDD sg13_lv_pmos
+ w=10u l=5u
X7 G C VDD VDD sg13_lv_pmos w=10u l=5u
X8 G C cap_cmim w=50u l=50u
C9 G VSS 1.5f
.ends bandgap
