* LS_DIODE_X1, a second sizing (test case, not the library's): every W, L and finger count differs
* from cells/LS_DIODE_X1/LS_DIODE_X1.cdl, so the generator must rebuild a DRC- and LVS-clean cell from
* the CDL alone (same recipe, cells/LS_DIODE_X1/cell.yaml).
.SUBCKT LS_DIODE_X1 A Y VddL VddH VSS
*.PININFO A:I Y:O VddL:P VddH:P VSS:G
MM1 n1 an VSS VSS sg13_lv_nmos W=1.0u L=0.8u ng=2 m=1
MM2 n2 ap VSS VSS sg13_lv_nmos W=1.0u L=0.8u ng=2 m=1
MM3 n1 n1 n3 VddH sg13_lv_pmos W=1.0u L=0.2u ng=1 m=1
MM4 n2 n2 n4 VddH sg13_lv_pmos W=1.0u L=0.2u ng=1 m=1
MM5 n3 n4 n5 VddH sg13_lv_pmos W=0.5u L=0.6u ng=1 m=1
MM6 n4 n3 n6 VddH sg13_lv_pmos W=0.5u L=0.6u ng=1 m=1
MM7 n5 n5 VddH VddH sg13_lv_pmos W=0.4u L=1.2u ng=1 m=1
MM8 n6 n6 VddH VddH sg13_lv_pmos W=0.4u L=1.2u ng=1 m=1
MM9 Y n2 VSS VSS sg13_lv_nmos W=0.8u L=0.15u ng=1 m=1
MM10 Y n4 VddH VddH sg13_lv_pmos W=0.3u L=0.25u ng=1 m=1
MM11 an A VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MM12 an A VddL VddL sg13_lv_pmos W=0.9u L=0.13u ng=1 m=1
MM13 ap an VSS VSS sg13_lv_nmos W=0.3u L=0.13u ng=1 m=1
MM14 ap an VddL VddL sg13_lv_pmos W=0.9u L=0.13u ng=1 m=1
.ENDS LS_DIODE_X1
