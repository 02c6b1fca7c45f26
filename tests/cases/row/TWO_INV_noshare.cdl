* TWO_INV (variant): MN1 has no source/drain net in common with MN0, so the two cannot share a diffusion.
.SUBCKT TWO_INV A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 m A VSS VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MP0 m A VDD VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
MN1 Y m k VSS sg13_lv_nmos W=0.55u L=0.13u ng=1 m=1
MP1 Y m VDD VDD sg13_lv_pmos W=0.84u L=0.13u ng=1 m=1
.ENDS TWO_INV
