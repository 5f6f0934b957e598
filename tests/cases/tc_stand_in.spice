* stand-in for bandgap: VREF = 0.6 V (1 + a dT + b dT^2) from 27 C, with a and b set by .param
.subckt bandgap VDD VSS VREF IBIAS
Rref VREF VSS 1k tc1={a} tc2={b}
Iref VSS VREF 0.6m
Rbias IBIAS VSS 1meg
.ends bandgap
