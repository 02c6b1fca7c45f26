* INV_X1: Y = !A. Schematic written as CDL (never derived from layout).
* Itera-Guard, IHP SG13G2 1.2 V core devices.
.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
.ENDS INV_X1
