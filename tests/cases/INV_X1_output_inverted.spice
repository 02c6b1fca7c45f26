* Planted fault: an INV_X1 whose output is inverted (it buffers: two inverter stages).
.subckt INV_X1 A Y VDD VSS
XMN0 n1 A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP0 n1 A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMN1 Y n1 VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP1 Y n1 VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
.ends
