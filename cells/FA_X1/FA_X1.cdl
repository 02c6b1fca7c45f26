* FA_X1: S = A ^ B ^ CI, CO = A & B | CI & (A | B). Schematic written as CDL (never derived from layout).
* Form: the 28T mirror adder. A carry stage con = !CO (10T), a sum stage sn = !S that reuses con
* (14T: sn = !(A & B & CI | con & (A | B | CI))), and two output inverters (4T).
* Its PMOS network is the mirror of its NMOS network (same series/parallel graph, VDD for VSS), so
* one gate order serves both rows of the layout. Internal nets: x* (NMOS side), y* (PMOS side).
* Sizing: the stages drive only the inverters and each other (NMOS 0.55, PMOS 0.84 um; the three-high
* sum stacks 0.64 / 1.12 um); the output inverters NMOS 0.64, PMOS 1.12 um. NMOS at most 0.64 and PMOS
* 0.84 in the stages leave the channel between the rows room for the inputs' wires (at 0.64/1.0 the
* cell did not route within 20 sites).
.SUBCKT FA_X1 A B CI CO S VDD VSS
*.PININFO A:I B:I CI:I CO:O S:O VDD:P VSS:G
* carry stage: con = !(A & B | CI & (A | B))
MN1 x1 A VSS VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MN2 x1 B VSS VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MN3 con CI x1 VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MN4 con A x2 VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MN5 x2 B VSS VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MP1 y1 A VDD VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
MP2 y1 B VDD VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
MP3 con CI y1 VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
MP4 con A y2 VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
MP5 y2 B VDD VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
* sum stage: sn = !(A & B & CI | con & (A | B | CI))
MN6 x3 A VSS VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MN7 x3 B VSS VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MN8 x3 CI VSS VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MN9 sn con x3 VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MN10 sn A x4 VSS sg13_lv_nmos W=0.64u L=0.13u ng=1 m=1
MN11 x4 B x5 VSS sg13_lv_nmos W=0.64u L=0.13u ng=1 m=1
MN12 x5 CI VSS VSS sg13_lv_nmos W=0.64u L=0.13u ng=1 m=1
MP6 y3 A VDD VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
MP7 y3 B VDD VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
MP8 y3 CI VDD VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
MP9 sn con y3 VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
MP10 sn A y4 VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MP11 y4 B y5 VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MP12 y5 CI VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
* output inverters
MN13 S sn VSS VSS sg13_lv_nmos W=0.64u L=0.13u ng=1 m=1
MP13 S sn VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MN14 CO con VSS VSS sg13_lv_nmos W=0.64u L=0.13u ng=1 m=1
MP14 CO con VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
.ENDS FA_X1
