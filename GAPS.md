# GAPS: what is not met and not built

No release is cut while this file holds a row. CI prints this file. The first table: figures short of
their targets; the second: items of the specification (library.yaml) not built yet. The shifter rows are the goals of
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
| `.ci/run` on 8 cores (clean clone, empty HOME) | <= 20 min (bench/budget.yaml, issue 15) | `make bench-ci` at f5f588c: 19.7 min for the build and the tests alone; the venvs' set-up (pip, ~2-3 min) comes on top in `.ci/run` (its time at the final commit is in issue 15's closing note) | the long poles do not shrink with cores: FA_X1's layout generation (~150 s in one process), the block stage (~170 s: the flow and its path simulations one after the other), FA_X1's characterisation arcs, and the venvs' set-up (~2-3 min of pip). |
| `.ci/run` on 2 cores (`taskset -c 0,1`, JOBS=2) | <= 90 min (bench/budget.yaml, issue 15) | not measured by `.ci/run` at the final commit: the run at f11f000 took JOBS=1 (nproc read OMP_NUM_THREADS=1; fixed at 61315f5) and the run at 61315f5 was stopped for the kpex fix; `taskset -c 2,3 make bench-ci JOBS=2` at f11f000 took 49.6 min for the build and the tests (91.2 core-minutes), beside a 2-core run on cores 0 and 1 | no time was left in the session for a 2-core `.ci/run` (~55 min) after the last fix. |
| CI at 30 row cells, 4 shifters, 3 corners (`make bench-ci` projection) | <= 60 min on 8 cores, <= 120 min on 2 (bench/budget.yaml) | 1238 core-minutes: ~264 min on 8 cores (f5f588c), ~681 min on 2 (f11f000) | the row cells' characterisation and its re-simulation grow with cells x corners: 9.9 core-minutes a row cell and corner on average today (f5f588c: 1790 s of tool CPU for three cells), FA_X1 alone 27.5; at 90 cell-corners that is ~900 core-minutes. The level-shifter work is no longer the cost (14.9 core-minutes a shifter). Needed: cheaper NLDM runs for the row cells (a coarser step moved the fastest-edge energies 1.5-3 %, so not taken), a re-simulation of fewer points per corner, and the tests' own runs (~1100 s of CPU that no cell's tools account for, scaled here with the cells). |

## Not built yet (library.yaml)

Every item of library.yaml (the library's specification) not built yet.
tests/test_gaps.py checks that this table holds exactly the items that itera_guard.libspec finds
unbuilt in the committed views and the build.

| item | why |
|---|---|
| cell INV_X2 | not started; no issue yet |
| cell INV_X4 | not started; no issue yet |
| cell BUF_X1 | not started; no issue yet |
| cell BUF_X2 | not started; no issue yet |
| cell BUF_X4 | not started; no issue yet |
| cell TIEHI_X1 | not started; no issue yet |
| cell TIELO_X1 | not started; no issue yet |
| cell FILL_X1 | not started; no issue yet |
| cell FILL_X2 | not started; no issue yet |
| cell FILL_X4 | not started; no issue yet |
| cell XNOR2_X1 | not started; no issue yet |
| cell HA_X1 | not started; no issue yet |
| cell MAJ3_X1 | not started; no issue yet |
| cell COMP42_X1 | issue 17 (COMP42_X1 and IG_HITSUM), not started |
| cell CGEN_X1 | not started; no issue yet |
| cell CGEN_X2 | not started; no issue yet |
| cell CPROP_X1 | not started; no issue yet |
| cell DFF_X1 | not started; no issue yet |
| cell DICE_DFF_X1 | not started; no issue yet |
| cell LS_CONV_X1 | issue 19 (the two comparison shifters), not started |
| cell LS_PASS_X1 | issue 19 (the two comparison shifters), not started |
| cell LS_ISO_X1 | the next release's shifter; no issue yet |
| corner ss (lib/ig13_ss_1p08V_125C.lib) | not characterised yet; no issue yet (the CI budget's projection, issue 15, counts 3 corners) |
| corner ff (lib/ig13_ff_1p32V_m40C.lib) | not characterised yet; no issue yet (the CI budget's projection, issue 15, counts 3 corners) |
| corner typ_0p60 (lib/ig13_typ_0p60V_25C.lib) | not characterised yet; no issue yet (the CI budget's projection, issue 15, counts 3 corners) |
| corner typ_0p40 (lib/ig13_typ_0p40V_25C.lib) | not characterised yet; no issue yet (the CI budget's projection, issue 15, counts 3 corners) |
| analysis hardening deck, sensitive node-pair spacing | the hardening deck (tech/) is not written yet; no issue yet |
| analysis hardening deck, guard-ring continuity | the hardening deck (tech/) is not written yet; no issue yet |
| analysis hardening deck, tap distance | the hardening deck (tech/) is not written yet; no issue yet |
| analysis critical charge per node | not started; no issue yet |
| analysis Monte Carlo yield against VddL | not started: the Monte Carlo batch today checks the Ion spread formula only (reports/ls_diode.md) |
| block IG_HITSUM from our cells | issue 17 (COMP42_X1 and IG_HITSUM), not started |
| block IG_HITSUM on the kit's library, beside ours | issue 17 (COMP42_X1 and IG_HITSUM), not started |
| fault compressor X1 and X4 swapped | issue 17 (COMP42_X1 and IG_HITSUM), not started |
| fault split gates tied | the hardening deck (tech/) is not written yet; no issue yet |
| fault sensitive node pair inside the spacing rule | the hardening deck (tech/) is not written yet; no issue yet |
