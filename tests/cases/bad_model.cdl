* Bad input: an M-line naming a model that is not a kit MOS.
.SUBCKT INV_X1 A Y VDD VSS
MN0 Y A VSS VSS nfet W=0.74u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u
.ENDS INV_X1
