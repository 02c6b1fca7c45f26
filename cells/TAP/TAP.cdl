* TAP: well and substrate tie, no logic. Schematic written as CDL.
* The ties are plain connections in the kit LVS (no ptap1/ntap1 labels), so the cell is empty.
.SUBCKT TAP VDD VSS
*.PININFO VDD:P VSS:G
.ENDS TAP
