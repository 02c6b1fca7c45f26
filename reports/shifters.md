# Level shifters after extraction (Magic RC), ngspice, 1 MHz, INV_X1 load

Acceptance points and measured floor per cell (build/shifters/verdict.json). Delays are 50 % to 50 %
(A rising -> Y rising / A falling -> Y falling); 'hold' = the first edge after 10 us in the other
state; energy per transition from both supplies in the periodic part.

| cell | area um2 | point | converts | rise hold / periodic ns | fall hold / periodic ns | E fJ/transition |
|---|---|---|---|---|---|---|
| LS_DIODE_NOTD_X1 | 108.9 (12.96 x 8.4) | (no acceptance points) | | | | |
| LS_DIODE_X1 | 108.9 (12.96 x 8.4) | tt_0.40 | yes | 14.5 / 14.1 | 65.9 / 65.9 | 18.6 |
| LS_DIODE_X1 | 108.9 (12.96 x 8.4) | tt_claim_0.25 | yes | 255.5 / 247.1 | 287.3 / 267.9 | 32.1 |
| LS_DIODE_X1 | 108.9 (12.96 x 8.4) | ss_0.40 | yes | 16.8 / 16.8 | 71.5 / 73.7 | 15.9 |
| LS_DIODE_X1 | 108.9 (12.96 x 8.4) | ss_cold_0.40 | yes | 58.2 / 55.1 | 336.5 / 328.9 | 13.1 |

Goals of the issue and the with/without comparison point (reported; GAPS.md lists the goals
not met):

| cell | point | converts | rise / fall periodic ns | E fJ/transition | static nW A=0 / A=1 |
|---|---|---|---|---|---|
| LS_DIODE_NOTD_X1 | 0.60 V at tt | yes | 21.5 / 19.6 | 327.1 | 0.39 / 0.42 |
| LS_DIODE_X1 | 0.60 V at tt | yes | 3.7 / 66.2 | 22.5 | 0.75 / 0.41 |
| LS_DIODE_X1 | 0.25 V at ff | yes | 42.4 / 56.2 | 39.7 | 13.79 / 2.82 |
| LS_DIODE_X1 | 0.25 V at fs | no | - | - | 1.22 / 0.92 |
| LS_DIODE_X1 | 0.25 V at sf | no | - | - | 0.54 / 0.19 |
| LS_DIODE_X1 | 0.25 V at ss_cold | no | - | - | 0.05 / 0.10 |
| LS_DIODE_X1 | 0.10 V at tt | no | - | - | 0.76 / 7.85 |
| LS_DIODE_X1 | 0.25 V at tt | yes | 247.1 / 267.9 | 32.1 | 0.72 / 0.38 |

| cell | lowest VddL converting at tt (1 MHz, grid 1.20 ... 0.05 V) | claimed |
|---|---|---|
| LS_DIODE_NOTD_X1 | 0.55 V | - |
| LS_DIODE_X1 | 0.25 V | 0.25 |
