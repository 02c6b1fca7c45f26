* Functional-judge limit case: an ideal inverter whose low level is 0.19 * VDD (high level VDD).
.subckt INV_X1 A Y VDD VSS
B1 Y VSS V = (v(A) - v(VSS) < 0.5 * (v(VDD) - v(VSS))) ? (v(VDD) - v(VSS)) : 0.19 * (v(VDD) - v(VSS))
.ends
