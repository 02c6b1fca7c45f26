* Planted fault: an INV_X1 that works at 25 C and not at 125 C: a behavioural source, on only above
* 100 C, holds Y at VDD through 10 ohm (so at the ss corner, 125 C, Y reads 1 where it should be 0).
.subckt INV_X1 A Y VDD VSS
XMN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Bhot VDD Y I=(temper > 100) * (v(VDD) - v(Y)) / 10
.ends
