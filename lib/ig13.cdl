* ig13: Itera-Guard SG13G2 cell schematics (cells/<cell>/<cell>.cdl, gathered by views/cdl.py)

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

* INV_X1: Y = !A. Schematic written as CDL (never derived from layout).
* Itera-Guard, IHP SG13G2 1.2 V core devices.
.SUBCKT INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:P VSS:G
MN0 Y A VSS VSS sg13_lv_nmos W=0.74u L=0.13u ng=1 m=1
MP0 Y A VDD VDD sg13_lv_pmos W=1.12u L=0.13u ng=1 m=1
.ENDS INV_X1

* LS_DIODE_NOTD_X1: Y = A, VddL domain (A) to VddH domain (Y). Schematic written as CDL (never derived from layout).
* The diode-limited up-converter of "An Ultra-Low Voltage and Low-Energy Level Shifter in 28 nm UTBB-FDSOI"
* (Fig. 1(b), Table I), structure kept, re-sized for IHP SG13G2 1.2 V lv devices. The kit has no back gate
* and no poly bias: the paper's +8 nm/+16 nm poly bias of the pull-up network becomes a longer drawn L.
* Nets: an/ap the VddL-domain phases; n1/n2 pull-down drains; n3/n4 cross-coupled nodes.
* Variant WITHOUT the top diodes M7/M8 (paper Fig. 2 comparison): n5/n6 joined to VddH, M5/M6 sources on VddH;
* every other device sized exactly as LS_DIODE_X1.
* Input: the paper lists three VddL input pairs (M11-M16); here two inverters (A -> an -> ap) give both phases,
* a third would only add one more sub-threshold gate delay, so M15/M16 are left out.
* Sizing: for the lowest VddL that converts at tt after extraction (generated layout), then energy,
* then delay (src/itera_guard/shifters/bench.py, 1 MHz, INV_X1 load). lv NMOS carry many times more
* sub-threshold current per um at L = 0.5-1 um than at 0.13 um (halo), so the VddL-driven pull-downs use long L;
* the pull-up network is current-limited by 2 um long top diodes. Measured figures: reports/ls_diode.md.
* The sizes and the post-layout figures in the device notes below were chosen and measured on Magic R+C
* netlists, which kept no coupling between two internal nets; on the netlists with every coupling
* (issue 14) the same sizes give the figures of reports/ls_diode.md (LS_DIODE_X1: tt floor 0.30 V, not 0.25 V;
* LS_DIODE_NOTD_X1: 0.60 V, not 0.55 V).
* Without the top diodes the pull-up is too strong for these pull-downs at low VddL: this variant converts only
* from a higher VddL (reports/ls_diode.md), the paper's "with and without" comparison, both post-layout.
.SUBCKT LS_DIODE_NOTD_X1 A Y VddL VddH VSS
*.PININFO A:I Y:O VddL:P VddH:P VSS:G
* M1: paper M1 (forward back-bias + 4 nm poly bias), pull-down of the left branch, gate an. L=1.0 replaces the back-gate bias (halo: far more sub-threshold current per um than L=0.13); post-layout L=1.0 beat 0.5/0.75/1.4 on the 0.25 V delay (1 MHz floor 0.25 V tt, was 0.275); 4 x 0.3 um fingers (wider or more fingers loaded an/ap and grew the cell).
MM1 n1 an VSS VSS sg13_lv_nmos W=1.2u L=1u ng=4 m=1
* M2: paper M2, pull-down of the right branch, gate ap; same as M1 (symmetric latch).
MM2 n2 ap VSS VSS sg13_lv_nmos W=1.2u L=1u ng=4 m=1
* M3: paper M3 (+8 nm poly bias), current-limiter diode n3 -> n1 (here the only PUN limiter). One 0.6 um finger, L=0.13 (no poly-bias equivalent): post-layout its diffusion loads n1/n3, so 2 x 1.2 um cost ~100 ns at VddL=0.25 V; 0.3 um slowed the 0.4 V fall and failed ss 25 C.
MM3 n1 n1 n3 VddH sg13_lv_pmos W=0.6u L=0.13u ng=1 m=1
* M4: paper M4, current-limiter diode n4 -> n2, same as M3.
MM4 n2 n2 n4 VddH sg13_lv_pmos W=0.6u L=0.13u ng=1 m=1
* M5: paper M5 (+8 nm poly bias), cross-coupled pull-up, gate n4. 0.3/0.2 (a longer drawn L in place of the poly bias, same 2 tracks): sized as in LS_DIODE_X1 (there the top diode sets the current); post-layout L=0.2 cut the 0.25 V delay vs 0.3, L=0.13 failed ss 25 C at 0.4 V, W=0.45 was slower; source on VddH (no top diode).
MM5 n3 n4 VddH VddH sg13_lv_pmos W=0.3u L=0.2u ng=1 m=1
* M6: paper M6, cross-coupled pull-up, gate n3, same as M5; source on VddH (no top diode).
MM6 n4 n3 VddH VddH sg13_lv_pmos W=0.3u L=0.2u ng=1 m=1
* M9: paper M9 (+8 nm poly bias), output NMOS, gate n2 (split gates). 0.5/0.13: n2 rises only to n4 minus a diode drop, so M9 must win against M10 from a reduced gate voltage with a small gate load on n2.
MM9 Y n2 VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
* M10: paper M10 (+16 nm poly bias), output PMOS, gate n4 (split gates). Minimum width 0.15/0.13: n4 sits below VddH by M6's drop when Y=0, the narrow M10 keeps that leakage at ~1 nW; the paper's long-L poly bias (tried as L=1.0) cost 50 % energy and raised the ss/fs floor, so no extra L.
MM10 Y n4 VddH VddH sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
* M11: paper M11, VddL input inverter NMOS, A -> an. 0.15/0.3 balances the two fingers of M12 at VddL=0.1 V (switching point ~0.55 VddL at tt): L=0.13 would be 10x too weak, L>=0.5 far too strong for the lv PMOS.
MM11 an A VSS VSS sg13_lv_nmos W=0.15u L=0.3u ng=1 m=1
* M12: paper M12, VddL input inverter PMOS, in the VddL NWell. The weakest device at low VddL (~0.2 nA/um at 0.1 V): 2 x 0.95 um (band limit 0.97) at L=0.2 (more current per um than L=0.13 for narrow fingers) sets the rise of an into the M1 gate; post-layout 1.9 um beat 1.6 um on the 0.25 V delay.
MM12 an A VddL VddL sg13_lv_pmos W=1.9u L=0.2u ng=2 m=1
* M13: paper M13, second VddL inverter NMOS, an -> ap; same as M11.
MM13 ap an VSS VSS sg13_lv_nmos W=0.15u L=0.3u ng=1 m=1
* M14: paper M14, second VddL inverter PMOS, in the VddL NWell; same as M12.
MM14 ap an VddL VddL sg13_lv_pmos W=1.9u L=0.2u ng=2 m=1
.ENDS LS_DIODE_NOTD_X1

* LS_DIODE_X1: Y = A, VddL domain (A) to VddH domain (Y). Schematic written as CDL (never derived from layout).
* The diode-limited up-converter of "An Ultra-Low Voltage and Low-Energy Level Shifter in 28 nm UTBB-FDSOI"
* (Fig. 1(b), Table I), structure kept, re-sized for IHP SG13G2 1.2 V lv devices. The kit has no back gate
* and no poly bias: the paper's +8 nm/+16 nm poly bias of the pull-up network becomes a longer drawn L.
* Nets: an/ap the VddL-domain phases; n1/n2 pull-down drains; n3/n4 cross-coupled nodes; n5/n6 top-diode nodes.
* Input: the paper lists three VddL input pairs (M11-M16); here two inverters (A -> an -> ap) give both phases,
* a third would only add one more sub-threshold gate delay, so M15/M16 are left out.
* Sizing: for the lowest VddL that converts at tt after extraction (generated layout), then energy,
* then delay (src/itera_guard/shifters/bench.py, 1 MHz, INV_X1 load). lv NMOS carry many times more
* sub-threshold current per um at L = 0.5-1 um than at 0.13 um (halo), so the VddL-driven pull-downs use long L;
* the pull-up network is current-limited by 2 um long top diodes. Measured figures: reports/ls_diode.md.
* The sizes and the post-layout figures in the device notes below were chosen and measured on Magic R+C
* netlists, which kept no coupling between two internal nets; on the netlists with every coupling
* (issue 14) the same sizes give the figures of reports/ls_diode.md (LS_DIODE_X1: tt floor 0.30 V, not 0.25 V;
* LS_DIODE_NOTD_X1: 0.60 V, not 0.55 V).
.SUBCKT LS_DIODE_X1 A Y VddL VddH VSS
*.PININFO A:I Y:O VddL:P VddH:P VSS:G
* M1: paper M1 (forward back-bias + 4 nm poly bias), pull-down of the left branch, gate an. L=1.0 replaces the back-gate bias (halo: far more sub-threshold current per um than L=0.13); post-layout L=1.0 beat 0.5/0.75/1.4 on the 0.25 V delay (1 MHz floor 0.25 V tt, was 0.275); 4 x 0.3 um fingers (wider or more fingers loaded an/ap and grew the cell).
MM1 n1 an VSS VSS sg13_lv_nmos W=1.2u L=1u ng=4 m=1
* M2: paper M2, pull-down of the right branch, gate ap; same as M1 (symmetric latch).
MM2 n2 ap VSS VSS sg13_lv_nmos W=1.2u L=1u ng=4 m=1
* M3: paper M3 (+8 nm poly bias), current-limiter diode n3 -> n1. One 0.6 um finger, L=0.13 (no poly-bias equivalent): post-layout its diffusion loads n1/n3, so 2 x 1.2 um cost ~100 ns at VddL=0.25 V; 0.3 um slowed the 0.4 V fall and failed ss 25 C.
MM3 n1 n1 n3 VddH sg13_lv_pmos W=0.6u L=0.13u ng=1 m=1
* M4: paper M4, current-limiter diode n4 -> n2, same as M3.
MM4 n2 n2 n4 VddH sg13_lv_pmos W=0.6u L=0.13u ng=1 m=1
* M5: paper M5 (+8 nm poly bias), cross-coupled pull-up, gate n4. 0.3/0.2 (a longer drawn L in place of the poly bias, same 2 tracks): the current is set by the top diode; post-layout L=0.2 cut the 0.25 V delay vs 0.3, L=0.13 failed ss 25 C at 0.4 V, W=0.45 was slower.
MM5 n3 n4 n5 VddH sg13_lv_pmos W=0.3u L=0.2u ng=1 m=1
* M6: paper M6, cross-coupled pull-up, gate n3, same as M5.
MM6 n4 n3 n6 VddH sg13_lv_pmos W=0.3u L=0.2u ng=1 m=1
* M7: paper M7 (+8 nm poly bias), top diode VddH -> n5. L=2.0 (longer drawn L instead of poly bias), one 0.7 um finger: the current-limiting PUN element; one finger saves two track columns (cell 16.80 um, was 18.72) and 0.7 um speeds the 0.4 V fall; 0.3-0.45 um failed or slowed ss 25 C.
MM7 n5 n5 VddH VddH sg13_lv_pmos W=0.7u L=2u ng=1 m=1
* M8: paper M8, top diode VddH -> n6, same as M7.
MM8 n6 n6 VddH VddH sg13_lv_pmos W=0.7u L=2u ng=1 m=1
* M9: paper M9 (+8 nm poly bias), output NMOS, gate n2 (split gates). 0.5/0.13: n2 rises only to n4 minus a diode drop, so M9 must win against M10 from a reduced gate voltage with a small gate load on n2.
MM9 Y n2 VSS VSS sg13_lv_nmos W=0.5u L=0.13u ng=1 m=1
* M10: paper M10 (+16 nm poly bias), output PMOS, gate n4 (split gates). Minimum width 0.15/0.13: n4 sits a top-diode drop below VddH when Y=0, the narrow M10 keeps that leakage at ~1 nW; the paper's long-L poly bias (tried as L=1.0) cost 50 % energy and raised the ss/fs floor, so no extra L.
MM10 Y n4 VddH VddH sg13_lv_pmos W=0.15u L=0.13u ng=1 m=1
* M11: paper M11, VddL input inverter NMOS, A -> an. 0.15/0.3 balances the two fingers of M12 at VddL=0.1 V (switching point ~0.55 VddL at tt): L=0.13 would be 10x too weak, L>=0.5 far too strong for the lv PMOS.
MM11 an A VSS VSS sg13_lv_nmos W=0.15u L=0.3u ng=1 m=1
* M12: paper M12, VddL input inverter PMOS, in the VddL NWell. The weakest device at low VddL (~0.2 nA/um at 0.1 V): 2 x 0.95 um (band limit 0.97) at L=0.2 (more current per um than L=0.13 for narrow fingers) sets the rise of an into the M1 gate; post-layout 1.9 um beat 1.6 um on the 0.25 V delay.
MM12 an A VddL VddL sg13_lv_pmos W=1.9u L=0.2u ng=2 m=1
* M13: paper M13, second VddL inverter NMOS, an -> ap; same as M11.
MM13 ap an VSS VSS sg13_lv_nmos W=0.15u L=0.3u ng=1 m=1
* M14: paper M14, second VddL inverter PMOS, in the VddL NWell; same as M12.
MM14 ap an VddL VddL sg13_lv_pmos W=1.9u L=0.2u ng=2 m=1
.ENDS LS_DIODE_X1

* TAP: well and substrate tie, no logic. Schematic written as CDL.
* The ties are plain connections in the kit LVS (no ptap1/ntap1 labels), so the cell is empty.
.SUBCKT TAP VDD VSS
*.PININFO VDD:P VSS:G
.ENDS TAP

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
