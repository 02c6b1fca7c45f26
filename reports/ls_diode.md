# Level shifters: acceptance sweep after extraction

Magic R+C extracted netlists, ngspice; VddH 1.20 V, 27 C; A: 1 MHz 50 % square wave from 0 to VddL
with 10 ns edges, after a 10 us hold in each input state; load: our extracted INV_X1 on a VddH supply
of its own. Machine-readable: reports/ls_sweep.csv (one row per cell, corner and VddL).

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
| 550 | yes | 53.8 | 48.7 | 781 | 786 | 0.44 |
| 600 | yes | 24.1 | 23.3 | 335 | 339 | 0.448 |

### LS_DIODE_X1

| VddL mV | works | tpLH ns | tpHL ns | E shifter fJ | E with load fJ | Pstatic nW |
|---|---|---|---|---|---|---|
| 50 | no | - | - | - | - | - |
| 100 | no | - | - | - | - | - |
| 150 | no | - | - | - | - | - |
| 200 | no | - | - | - | - | - |
| 250 | yes | 238 | 257 | 32.2 | 132 | 0.612 |
| 300 | yes | 77.8 | 120 | 21.1 | 69.1 | 0.614 |
| 350 | yes | 32 | 77.6 | 19.2 | 57.7 | 0.617 |
| 400 | yes | 17.1 | 67.6 | 19.4 | 56.3 | 0.62 |
| 450 | yes | 11.5 | 65.9 | 20.1 | 56.8 | 0.623 |
| 500 | yes | 8.86 | 66.2 | 21.1 | 57.8 | 0.628 |
| 550 | yes | 7.45 | 66.9 | 22.2 | 58.7 | 0.634 |
| 600 | yes | 6.56 | 67.9 | 23.4 | 60.1 | 0.643 |

## Lowest working VddL per corner (VddH 1.20 V, 27 C)

| corner | LS_DIODE_NOTD_X1 | LS_DIODE_X1 |
|---|---|---|
| tt | 550 mV | 250 mV |
| ss | none | 350 mV |
| ff | 500 mV | 200 mV |
| sf | 600 mV | 300 mV |
| fs | 550 mV | 300 mV |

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
| LS_DIODE_X1 | tt | 300 | yes | 77.8 | 120 | 21.1 | 69.1 | 0.614 |
| LS_DIODE_X1 | ss | 200 | no | - | - | - | - | - |
| LS_DIODE_X1 | ss | 300 | no | - | - | - | - | - |
| LS_DIODE_X1 | ff | 200 | yes | 124 | 177 | 78.6 | 179 | 9.02 |
| LS_DIODE_X1 | ff | 300 | yes | 20.8 | 32.6 | 35.5 | 68.1 | 9.05 |
| LS_DIODE_X1 | sf | 200 | no | - | - | - | - | - |
| LS_DIODE_X1 | sf | 300 | yes | 134 | 93 | 30.2 | 78.1 | 0.402 |
| LS_DIODE_X1 | fs | 200 | no | - | - | - | - | - |
| LS_DIODE_X1 | fs | 300 | yes | 86.7 | 210 | 18.7 | 90 | 1.18 |

## Beside the paper (references, not pass marks)

| figure | 28 nm FDSOI paper (../shared/refs/ls_diode_limited_28nm_fdsoi.txt; VddH 1 V, 27 C) | LS_DIODE_X1 (tt) | LS_DIODE_NOTD_X1 (tt) |
|---|---|---|---|
| lowest working VddL | 39 mV (measured; 5 of 10 chips) | 250 mV | 550 mV |
| energy per transition at 0.2 V (shifter alone) | 5.2 fJ (post-layout, 1 MHz) | does not work | does not work |
| delay at 0.2 V (tpLH / tpHL) | 10.1 ns (post-layout) | does not work | does not work |
| static power at 0.2 V | 6.5 nW (post-layout) | does not work | does not work |
| static power saved by the top diodes (LS_DIODE_X1 against LS_DIODE_NOTD_X1) | 45 % (post-layout) at 0.2 V | -44 % at 550 mV; -43 % at 600 mV | (the reference) |
| area | 16.6 um2 (8.6 single-NWell) | 108.9 um2 (12.96 x 8.4) | 108.9 um2 (12.96 x 8.4) |

## Goals (GAPS.md holds a row for each one not met)

| goal | target | measured | met |
|---|---|---|---|
| LS_DIODE_X1 lowest working VddL at tt | <= 100 mV | 250 mV | NO |
| LS_DIODE_X1 lowest working VddL at every corner | <= 250 mV at tt, ss, ff, sf, fs | tt 250, ss 350, ff 200, sf 300, fs 300 mV | NO |
| LS_DIODE_X1 energy per transition at 300 mV tt (shifter alone) | <= 10 fJ | 21.12 fJ | NO |
| LS_DIODE_X1 delay at 300 mV tt (both edges) | <= 30 ns | tpLH 77.77 / tpHL 120 ns | NO |
| LS_DIODE_X1 static power at 300 mV tt | <= 6.5 nW (the paper's figure at 0.2 V) | 0.6142 nW | yes |

## Independent re-simulation (tt)

Independent check of the sweep (waveforms + numpy, tt 27 C; limit 5 %): PASS

| cell | VddL mV | figure | sweep | independent | difference |
|---|---|---|---|---|---|
| LS_DIODE_NOTD_X1 | 300 | works | no | no |  |
| LS_DIODE_NOTD_X1 | 500 | works | no | no |  |
| LS_DIODE_NOTD_X1 | 550 | works | yes | yes |  |
| | | tplh_ns | 53.8 | 53.8 | +0.00 % |
| | | tphl_ns | 48.74 | 48.74 | +0.00 % |
| | | e_ls_fj | 780.9 | 780.9 | +0.00 % |
| | | e_total_fj | 785.6 | 786 | -0.05 % |
| | | pstat_nw | 0.4397 | 0.4397 | +0.00 % |
| LS_DIODE_X1 | 200 | works | no | no |  |
| LS_DIODE_X1 | 250 | works | yes | yes |  |
| | | tplh_ns | 237.7 | 237.6 | +0.00 % |
| | | tphl_ns | 256.8 | 256.8 | +0.00 % |
| | | e_ls_fj | 32.19 | 32.19 | +0.00 % |
| | | e_total_fj | 131.7 | 131.7 | +0.00 % |
| | | pstat_nw | 0.6124 | 0.6124 | +0.00 % |
| LS_DIODE_X1 | 300 | works | yes | yes |  |
| | | tplh_ns | 77.77 | 77.77 | +0.00 % |
| | | tphl_ns | 120 | 120 | +0.00 % |
| | | e_ls_fj | 21.12 | 21.11 | +0.02 % |
| | | e_total_fj | 69.12 | 69.1 | +0.04 % |
| | | pstat_nw | 0.6142 | 0.6142 | +0.00 % |


## Acceptance points of the library's corners (cell.yaml claims; 25 C unless ss hot)

| cell | point | works | tpLH hold / periodic ns | tpHL hold / periodic ns | E fJ/transition |
|---|---|---|---|---|---|
| LS_DIODE_NOTD_X1 | (no acceptance points: the paper's comparison cell) | | | | |
| LS_DIODE_X1 | ss_0.40 | yes | 20.0 / 20.0 | 75.6 / 77.8 | 16.3 |
| LS_DIODE_X1 | ss_cold_0.40 | yes | 62.0 / 58.9 | 343.0 / 335.5 | 13.7 |
| LS_DIODE_X1 | tt_0.40 | yes | 17.8 / 17.4 | 70.0 / 70.0 | 19.2 |
| LS_DIODE_X1 | tt_claim_0.25 | yes | 260.3 / 251.8 | 290.9 / 271.4 | 32.6 |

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
