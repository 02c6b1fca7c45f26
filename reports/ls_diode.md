# Level shifters: acceptance sweep after extraction

Extracted netlists (Magic C-only: every coupling C, no R; `itera_guard.signoff.pex`), ngspice; VddH 1.20 V, 27 C; A: 1 MHz 50 % square wave from 0 to VddL
with 10 ns edges, after a 10 us hold in each input state; load: our extracted INV_X1 on a VddH supply
of its own. Machine-readable: reports/ls_sweep.csv (one row per cell, corner and VddL), written by
`make sweep` with digests of what it ran on; every build checks them and re-simulates a fixed list of
its rows (below).

**Works**: Y within 10 % of the right rail (>= 0.9 VddH after A rises, <= 0.1 VddH after A falls), in
the right sense, inside each half period (0.45 us after each edge and just before the next), on the
first edge after a 10 us hold in each input state and on every edge of three 1 MHz cycles after them.
Delays: 50 % of VddL at A to 50 % of VddH at Y, last cycle. Energy per transition: supply energy over
the last two whole periods / 4, the shifter's VddL + VddH (E shifter) and with the load's supply
(E with load). Static power: mean of the settled A=0 and A=1 states (last 2 us of each hold); not
given where a point does not work (a latched or contending state that depends on the start-up).
Lowest working VddL: the lowest point from which every higher point works.

## Typical corner (mos_tt)

### LS_DIODE_NOTD_X1

| VddL mV | works | tpLH ns | tpHL ns | E shifter fJ | E with load fJ | Pstatic nW |
|---|---|---|---|---|---|---|
| 50 | no | - | - | - | - | - |
| 100 | no | - | - | - | - | - |
| 150 | no | - | - | - | - | - |
| 200 | no | - | - | - | - | - |
| 250 | no | - | - | - | - | - |
| 300 | no | - | - | - | - | - |
| 350 | no | - | - | - | - | - |
| 400 | no | - | - | - | - | - |
| 450 | no | - | - | - | - | - |
| 500 | no | - | - | - | - | - |
| 550 | no | - | - | - | - | - |
| 600 | yes | 86.7 | 71.6 | 1.53e+03 | 1.54e+03 | 0.451 |

### LS_DIODE_X1

| VddL mV | works | tpLH ns | tpHL ns | E shifter fJ | E with load fJ | Pstatic nW |
|---|---|---|---|---|---|---|
| 50 | no | - | - | - | - | - |
| 100 | no | - | - | - | - | - |
| 150 | no | - | - | - | - | - |
| 200 | no | - | - | - | - | - |
| 250 | no | - | - | - | - | - |
| 300 | yes | 94.5 | 174 | 38.4 | 104 | 0.617 |
| 350 | yes | 37.6 | 127 | 33.2 | 80.4 | 0.619 |
| 400 | yes | 19.4 | 117 | 33.2 | 77.4 | 0.622 |
| 450 | yes | 12.6 | 116 | 34.3 | 78 | 0.626 |
| 500 | yes | 9.51 | 116 | 35.8 | 79.2 | 0.63 |
| 550 | yes | 7.86 | 117 | 37.3 | 80.6 | 0.637 |
| 600 | yes | 6.85 | 117 | 38.8 | 82.1 | 0.645 |

## Lowest working VddL per corner (VddH 1.20 V, 27 C)

| corner | LS_DIODE_NOTD_X1 | LS_DIODE_X1 |
|---|---|---|
| tt | 600 mV | 300 mV |
| ss | none | none |
| ff | 500 mV | 200 mV |
| sf | 600 mV | 300 mV |
| fs | 600 mV | 300 mV |

## Every corner at 200 and 300 mV

| cell | corner | VddL mV | works | tpLH ns | tpHL ns | E shifter fJ | E with load fJ | Pstatic nW |
|---|---|---|---|---|---|---|---|---|
| LS_DIODE_NOTD_X1 | tt | 200 | no | - | - | - | - | - |
| LS_DIODE_NOTD_X1 | tt | 300 | no | - | - | - | - | - |
| LS_DIODE_NOTD_X1 | ss | 200 | no | - | - | - | - | - |
| LS_DIODE_NOTD_X1 | ss | 300 | no | - | - | - | - | - |
| LS_DIODE_NOTD_X1 | ff | 200 | no | - | - | - | - | - |
| LS_DIODE_NOTD_X1 | ff | 300 | no | - | - | - | - | - |
| LS_DIODE_NOTD_X1 | sf | 200 | no | - | - | - | - | - |
| LS_DIODE_NOTD_X1 | sf | 300 | no | - | - | - | - | - |
| LS_DIODE_NOTD_X1 | fs | 200 | no | - | - | - | - | - |
| LS_DIODE_NOTD_X1 | fs | 300 | no | - | - | - | - | - |
| LS_DIODE_X1 | tt | 200 | no | - | - | - | - | - |
| LS_DIODE_X1 | tt | 300 | yes | 94.5 | 174 | 38.4 | 104 | 0.617 |
| LS_DIODE_X1 | ss | 200 | no | - | - | - | - | - |
| LS_DIODE_X1 | ss | 300 | no | - | - | - | - | - |
| LS_DIODE_X1 | ff | 200 | yes | 162 | 263 | 126 | 255 | 9.02 |
| LS_DIODE_X1 | ff | 300 | yes | 23.9 | 44.8 | 45.3 | 83.9 | 9.05 |
| LS_DIODE_X1 | sf | 200 | no | - | - | - | - | - |
| LS_DIODE_X1 | sf | 300 | yes | 160 | 142 | 59.5 | 114 | 0.406 |
| LS_DIODE_X1 | fs | 200 | no | - | - | - | - | - |
| LS_DIODE_X1 | fs | 300 | yes | 110 | 315 | 34.8 | 141 | 1.18 |

## Beside the paper (references, not pass marks)

| figure | An Ultra-Low Voltage and Low-Energy Level Shifter in 28 nm UTBB-FDSOI (Sec. III-B, Table II; VddH 1 V, 27 C) | LS_DIODE_X1 (tt) | LS_DIODE_NOTD_X1 (tt) |
|---|---|---|---|
| lowest working VddL | 39 mV (measured; 5 of 10 chips) | 300 mV | 600 mV |
| energy per transition at 0.2 V (shifter alone) | 5.2 fJ (post-layout, 1 MHz) | does not work | does not work |
| delay at 0.2 V (tpLH / tpHL) | 10.1 ns (post-layout) | does not work | does not work |
| static power at 0.2 V | 6.5 nW (post-layout) | does not work | does not work |
| static power saved by the top diodes (LS_DIODE_X1 against LS_DIODE_NOTD_X1) | 45 % (post-layout) at 0.2 V | -43 % at 600 mV | (the reference) |
| area | 16.6 um2 (8.6 single-NWell) | 108.9 um2 (12.96 x 8.4) | 108.9 um2 (12.96 x 8.4) |

## Goals (GAPS.md holds a row for each one not met)

| goal | target | measured | met |
|---|---|---|---|
| LS_DIODE_X1 lowest working VddL at tt | <= 100 mV | 300 mV | NO |
| LS_DIODE_X1 lowest working VddL at every corner | <= 250 mV at tt, ss, ff, sf, fs | tt 300, ss -, ff 200, sf 300, fs 300 mV | NO |
| LS_DIODE_X1 energy per transition at 300 mV tt (shifter alone) | <= 10 fJ | 38.38 fJ | NO |
| LS_DIODE_X1 delay at 300 mV tt (both edges) | <= 30 ns | tpLH 94.45 / tpHL 173.8 ns | NO |
| LS_DIODE_X1 static power at 300 mV tt | <= 6.5 nW (the paper's figure at 0.2 V) | 0.6168 nW | yes |

## The committed sweep against this build

The digests of reports/ls_sweep.csv match this build's shifters, load, bench and models; 19 of its rows re-simulated with the sweep's bench (each corner's lowest working VddL and one step below, and tt 300 mV), every figure within 1 % and works flags equal.

| cell | corner | VddL mV | works (committed / now) | tpLH ns | tpHL ns | E shifter fJ |
|---|---|---|---|---|---|---|
| LS_DIODE_NOTD_X1 | tt | 600 | 1 / 1 | 86.67 / 86.67 | 71.62 / 71.62 | 1532 / 1532 |
| LS_DIODE_NOTD_X1 | tt | 550 | 0 / 0 | - / - | - / - | - / - |
| LS_DIODE_NOTD_X1 | ss | 600 | 0 / 0 | - / - | - / - | - / - |
| LS_DIODE_NOTD_X1 | ff | 500 | 1 / 1 | 92.21 / 92.21 | 86.74 / 86.74 | 1863 / 1863 |
| LS_DIODE_NOTD_X1 | ff | 450 | 0 / 0 | - / - | - / - | - / - |
| LS_DIODE_NOTD_X1 | sf | 600 | 1 / 1 | 142.5 / 142.5 | 122 / 121.9 | 2640 / 2640 |
| LS_DIODE_NOTD_X1 | sf | 550 | 0 / 0 | - / - | - / - | - / - |
| LS_DIODE_NOTD_X1 | fs | 600 | 1 / 1 | 92.21 / 92.21 | 72.04 / 72.04 | 1411 / 1411 |
| LS_DIODE_NOTD_X1 | fs | 550 | 0 / 0 | - / - | - / - | - / - |
| LS_DIODE_NOTD_X1 | tt | 300 | 0 / 0 | - / - | - / - | - / - |
| LS_DIODE_X1 | tt | 300 | 1 / 1 | 94.45 / 94.45 | 173.8 / 173.8 | 38.38 / 38.38 |
| LS_DIODE_X1 | tt | 250 | 0 / 0 | - / - | - / - | - / - |
| LS_DIODE_X1 | ss | 600 | 0 / 0 | - / - | - / - | - / - |
| LS_DIODE_X1 | ff | 200 | 1 / 1 | 162.2 / 162.2 | 263.2 / 263.2 | 125.9 / 125.9 |
| LS_DIODE_X1 | ff | 150 | 0 / 0 | - / - | - / - | - / - |
| LS_DIODE_X1 | sf | 300 | 1 / 1 | 159.8 / 159.8 | 141.9 / 141.9 | 59.47 / 59.47 |
| LS_DIODE_X1 | sf | 250 | 0 / 0 | - / - | - / - | - / - |
| LS_DIODE_X1 | fs | 300 | 1 / 1 | 109.7 / 109.7 | 315.3 / 315.3 | 34.84 / 34.84 |
| LS_DIODE_X1 | fs | 250 | 0 / 0 | - / - | - / - | - / - |

## Independent re-simulation (tt)

Independent check of the sweep on the sweep's own netlists (Magic) (waveforms + numpy, tt 27 C; limits tplh_ns 5 %, tphl_ns 5 %, e_ls_fj 5 %, e_total_fj 5 %, pstat_nw 5 %; tech/extraction.yaml for klayout-pex): PASS

| cell | VddL mV | figure | sweep | independent | difference |
|---|---|---|---|---|---|
| LS_DIODE_NOTD_X1 | 300 | works | no | no |  |
| LS_DIODE_NOTD_X1 | 400 | works | no | no |  |
| LS_DIODE_NOTD_X1 | 550 | works | no | no |  |
| LS_DIODE_NOTD_X1 | 600 | works | yes | yes |  |
| | | tplh_ns | 86.67 | 86.73 | -0.07 % |
| | | tphl_ns | 71.62 | 71.75 | -0.19 % |
| | | e_ls_fj | 1532 | 1534 | -0.13 % |
| | | e_total_fj | 1539 | 1541 | -0.13 % |
| | | pstat_nw | 0.4512 | 0.4512 | +0.00 % |
| LS_DIODE_X1 | 250 | works | no | no |  |
| LS_DIODE_X1 | 300 | works | yes | yes |  |
| | | tplh_ns | 94.45 | 94.43 | +0.02 % |
| | | tphl_ns | 173.8 | 173.9 | -0.02 % |
| | | e_ls_fj | 38.38 | 38.4 | -0.05 % |
| | | e_total_fj | 103.6 | 103.6 | -0.02 % |
| | | pstat_nw | 0.6168 | 0.6167 | +0.00 % |
| LS_DIODE_X1 | 400 | works | yes | yes |  |
| | | tplh_ns | 19.38 | 19.37 | +0.03 % |
| | | tphl_ns | 117.2 | 117.2 | +0.03 % |
| | | e_ls_fj | 33.19 | 33.18 | +0.02 % |
| | | e_total_fj | 77.4 | 77.38 | +0.03 % |
| | | pstat_nw | 0.622 | 0.622 | +0.00 % |

Independent check of the sweep on the second extraction (klayout-pex 2.5D) (waveforms + numpy, tt 27 C; limits tplh_ns not judged, tphl_ns not judged, e_ls_fj not judged, e_total_fj not judged, pstat_nw 5 %; points within 100 mV of the sweep's lowest working VddL not judged; tech/extraction.yaml for klayout-pex): PASS

| cell | VddL mV | figure | sweep | independent | difference |
|---|---|---|---|---|---|
| LS_DIODE_NOTD_X1 | 300 | works | no | no |  |
| LS_DIODE_NOTD_X1 | 400 | works | no | no |  |
| LS_DIODE_NOTD_X1 | 550 | works | no | yes | DIFFERS |
| | | tplh_ns | - | 153.8 |  |
| | | tphl_ns | - | 118.2 |  |
| | | e_ls_fj | - | 2390 |  |
| | | e_total_fj | - | 2396 |  |
| | | pstat_nw | - | 0.4417 |  |
| LS_DIODE_NOTD_X1 | 600 | works | yes | yes |  |
| | | tplh_ns | 86.67 | 61.37 | +41.23 % |
| | | tphl_ns | 71.62 | 50.66 | +41.37 % |
| | | e_ls_fj | 1532 | 1045 | +46.61 % |
| | | e_total_fj | 1539 | 1051 | +46.46 % |
| | | pstat_nw | 0.4512 | 0.45 | +0.27 % |
| LS_DIODE_X1 | 250 | works | no | yes | DIFFERS |
| | | tplh_ns | - | 271.3 |  |
| | | tphl_ns | - | 345.9 |  |
| | | e_ls_fj | - | 55.98 |  |
| | | e_total_fj | - | 173.7 |  |
| | | pstat_nw | - | 0.6126 |  |
| LS_DIODE_X1 | 300 | works | yes | yes |  |
| | | tplh_ns | 94.45 | 87.31 | +8.18 % |
| | | tphl_ns | 173.8 | 136.5 | +27.34 % |
| | | e_ls_fj | 38.38 | 28.82 | +33.18 % |
| | | e_total_fj | 103.6 | 86.42 | +19.83 % |
| | | pstat_nw | 0.6168 | 0.6144 | +0.39 % |
| LS_DIODE_X1 | 400 | works | yes | yes |  |
| | | tplh_ns | 19.38 | 18.37 | +5.50 % |
| | | tphl_ns | 117.2 | 84.44 | +38.86 % |
| | | e_ls_fj | 33.19 | 24.38 | +36.11 % |
| | | e_total_fj | 77.4 | 63.46 | +21.96 % |
| | | pstat_nw | 0.622 | 0.6196 | +0.38 % |


## Acceptance points of the library's corners (cell.yaml claims; 25 C unless ss hot)

| cell | point | works | tpLH hold / periodic ns | tpHL hold / periodic ns | E fJ/transition |
|---|---|---|---|---|---|
| LS_DIODE_NOTD_X1 | (no acceptance points: the paper's comparison cell) | | | | |
| LS_DIODE_X1 | ss_0.40 | yes | 22.7 / 22.5 | 120.1 / 121.0 | 22.0 |
| LS_DIODE_X1 | ss_cold_0.40 | NO | - / - | - / - | - |
| LS_DIODE_X1 | tt_0.40 | yes | 20.3 / 19.7 | 134.0 / 122.1 | 33.3 |
| LS_DIODE_X1 | tt_claim_0.30 | yes | 102.8 / 98.6 | 206.6 / 181.8 | 38.7 |

## Monte Carlo on-current spread of the input NMOS

Monte Carlo Ion spread (mos_tt_mismatch, N = 500, seed 7, 27 C, Vt = 25.86 mV; Vth: constant current Id = 1e-07 A * W/L; n: local, mean ln Id, Vgs +- 0.02 V; limit 20%).

| device | W/L (um) | Vds (V) | Vgs = VddL (mV) | sigmaVth (mV) | n | predicted sigma/mu | simulated sigma/mu | difference |
|---|---|---|---|---|---|---|---|---|
| M1 | 1.2/1 ng=4 | 1.2 | 100 | 3.54 | 1.212 | 0.1133 | 0.1141 | -0.7% |
| M1 | 1.2/1 ng=4 | 1.2 | 200 | 3.54 | 1.384 | 0.0992 | 0.0998 | -0.6% |
| M1 | 1.2/1 ng=4 | 1.2 | 300 | 3.54 | 2.314 | 0.0592 | 0.0595 | -0.5% |
| M11 | 0.15/0.3 ng=1 | 0.1 | 100 | 18.83 | 1.230 | 0.6475 | 0.6363 | +1.8% |
| M11 | 0.15/0.3 ng=1 | 0.2 | 200 | 18.66 | 1.250 | 0.6288 | 0.5966 | +5.4% |
| M11 | 0.15/0.3 ng=1 | 0.3 | 300 | 19.41 | 1.587 | 0.5007 | 0.4633 | +8.1% |

Plot: reports/ls_diode.png (tt: delay, energy, static power against VddL).
