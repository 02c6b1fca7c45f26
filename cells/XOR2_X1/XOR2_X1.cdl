* XOR2_X1: Y = A ^ B. Schematic written as CDL (never derived from layout).
* Form: 10T NOR2 + AOI21. z = !(A | B); Y = !(A & B | z) = A ^ B. Static, restoring, no inverted
* inputs needed; the same form as the kit's xor2_1, so the two compare like for like.
* Sizing: the AOI21 stage drives the output (its NMOS in a two-high stack, its PMOS two-high),
* sized for about the drive of INV_X1; the NOR2 stage only drives one NMOS and one PMOS gate.
.SUBCKT XOR2_X1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:P VSS:G
* NOR2 stage: z = !(A | B)
MN0 z A VSS VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MN1 z B VSS VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MP0 p1 A VDD VDD sg13_lv_pmos W=1.0u L=0.13u ng=1 m=1
MP1 z B p1 VDD sg13_lv_pmos W=1.0u L=0.13u ng=1 m=1
* AOI21 stage: Y = !(A & B | z)
MN2 Y A x VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MN3 x B VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MN4 Y z VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MP2 q A VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MP3 q B VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
MP4 Y z q VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
.ENDS XOR2_X1
