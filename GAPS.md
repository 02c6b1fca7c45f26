# GAPS: figures not yet met

No release is cut while this list holds a row. CI prints this file. The shifter rows are the goals of
reports/ls_diode.md (acceptance sweep after extraction: Magic C-only netlists with every coupling,
1 MHz, 10 ns edges, VddH 1.2 V, 27 C, INV_X1 load) and the acceptance points of
cells/LS_DIODE_X1/cell.yaml (src/itera_guard/shifters/accept.py); tests/test_shifters_sweep.py and
tests/test_shifters.py check that this list holds a row for exactly the goals and points not met,
with the measured figure.

| figure | target | measured | why |
|---|---|---|---|
| LS_DIODE_X1 lowest working VddL at tt | <= 100 mV | 300 mV | SG13G2 bulk has no back gate and no poly bias: the latch stalls where the VddL-driven pull-down (sub-threshold, on/off ratio exp(VddL/nVt) ~ 20 at 0.1 V) meets the full-on pull-up stack; longer L and the top diodes only weaken the pull-up logarithmically. With every coupling in the netlist (issue 14) the latch nodes carry ~1 fF of coupling to each other, and at 250 mV the fall after the 10 us A=1 hold no longer happens inside the 0.5 us half period (it did on the R+C netlists, which kept none: floor 250 mV there). A topology change (beyond "structure kept") or a re-sizing on these netlists would be needed (issue 18). |
| LS_DIODE_X1 lowest working VddL at every corner | <= 250 mV at tt, ss, ff, sf, fs | tt 300, ss -, ff 200, sf 300, fs 300 mV | ss: no VddL up to 600 mV works at 27 C / 1.2 V: the fall after the A=1 hold stays high (the slow NMOS pull-down, loaded by the latch couplings, does not overturn the pull-up); sf and fs: the slow NMOS (sf) or slow PMOS (fs, the VddL input inverters) keep the edges out of the 0.5 us half period below 300 mV. |
| LS_DIODE_X1 converts at acceptance point ss_cold_0.40 | converts (mos_ss, VddH 1.2 V, 25 C, VddL 0.40 V) | does not: after the A=1 hold Y stays at 1.2 V | as the ss sweep row: the couplings between the latch nodes that the R+C netlists lost make the slow-corner pull-down too weak; at 125 C / 1.08 V (ss_0.40) it converts (tpHL 121 ns). Re-sizing on the faithful netlists: issue 18. |
| LS_DIODE_X1 energy per transition at 300 mV tt (shifter alone) | <= 10 fJ | 38.38 fJ | 96 % of it is VddH energy (the acceptance point tt_claim_0.30, 25 C: 37.3 of 38.7 fJ, build/shifters/verdict.json): the 1.2 V latch and output inverter carry a crowbar current for as long as the slow sub-threshold pull-down (tpHL 174 ns) fights the pull-up; the paper's 5.2 fJ (at 0.2 V) leans on FDSOI back-gate bias, which shortens that fight. |
| LS_DIODE_X1 delay at 300 mV tt (both edges) | <= 30 ns | tpLH 94.45 / tpHL 173.8 ns | both edges are set by the sub-threshold current of the VddL input inverters and the 1 um long pull-downs (M1/M2) at 300 mV, now against the latch nodes' coupling capacitance too; wider pull-downs load the input inverters and raise the floor (sizing notes in the CDL). |
| level shifters' delays, transitions and energy against the second extraction (klayout-pex) | judged within a limit that would catch a lost coupling, as the row cells' (12 %, tech/extraction.yaml) | reported, not judged (tech/extraction.yaml `judged: false`): LS_DIODE_X1's 0.40 V Liberty up to 42 % (cell_fall), 17 % (transition), 51 % (internal energy) apart between the engines (build/verify/liberty_kpex.json); the sweep at 400 mV tt: tpHL 39 %, energy 36 % (reports/ls_diode.md) | a shifter's edge is a contention between a sub-threshold pull-down and the latch, and these figures move far more than the latch nodes' coupling, where the engines differ by ~2x (1.0 fF in Magic, 0.54 fF in klayout-pex); no field solver is installed here to say which is right. The same checks on the Magic netlist judge them within 5 %. |
| `.ci/run` on a machine with 2 cores (`make test` under `taskset -c 0,1`, JOBS=2) | <= 110 min (the developers' brief; issue 15 asks <= 90) | not run on 2 cores; projected >= 137 min: the run on 8 cores (clean clone of df3bb64, empty HOME) took 48.7 min wall and 273.8 core-minutes (user + sys), against about 122 core-minutes at 968f51e | the netlists with every coupling simulate ~2.4x slower (the 120-point sweep: 748 s on 8 cores, 318 s before), and every re-simulation check now runs on two netlists; cutting the cost (the sweep as a make target with digests, shared start-up, fewer time points) is issue 15. |
