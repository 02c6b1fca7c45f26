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
