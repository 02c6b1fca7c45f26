* Functional-judge limit case: an ideal inverter whose high level is 0.81 * VDD (low level 0).
.subckt INV_X1 A Y VDD VSS
B1 Y VSS V = (v(A) - v(VSS) < 0.5 * (v(VDD) - v(VSS))) ? 0.81 * (v(VDD) - v(VSS)) : 0
.ends
