# GAPS: what is not met and not built

No release is cut while this file holds a row. CI prints this file. The first table: figures short of
their targets; the second: items of the specification (library.yaml) not built yet; the third: findings
of the gate review of 2026-12-17 not worked yet. The shifter rows are the goals of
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
| CI at 30 row cells, 4 shifters, 3 corners (`make bench-ci` projection) | <= 60 min on 8 cores, <= 120 min on 2 (bench/budget.yaml) | 1090 core-minutes (`make bench-ci` at 90dc00e): about 241 min on 8 cores, at least 545 on 2 | the row cells' characterisation and its re-simulation grow with cells x corners: 8.9 core-minutes a row cell and corner on average today, FA_X1 alone about 23 (959 s of NLDM runs and 400 s of Liberty re-simulation: the cost ledger of `IG_COST_LOG=... python -m itera_guard.build --jobs 8 --stages char`, then `--stages verify`, at 90dc00e); at 90 cell-corners that is ~800 core-minutes. Within the limits it would have to fall to about 2.8 core-minutes a cell and corner on 8 cores: every route left thins what CI holds (fewer conditional arcs than the kit's Liberty has, a table smaller than its 7 x 7, fewer re-simulated points, the second extraction's re-simulation out of CI), which issue 15 forbids, or needs a simulator faster than ngspice with the kit's PSP models. A decision on what CI holds at full size is needed. |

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

## Gate review findings not yet worked (the review of 2026-12-17, issue 16)

Findings of the gate review that issue 16 has not fixed yet, by group, with where they stand. What was
fixed is in issue 16's closing note.

| finding | where | why not yet |
|---|---|---|
| density DRC not judged | signoff/drc.py (run_drc passes --no_density; `--density_thr` is the kit's density-thread count, not a threshold) | cells and the block hold no fill and the kit's density rules judge a filled chip: no layout here can pass them; a chip-level run with fill is needed |
| the block's STA reads estimated (global-route) parasitics, not extracted ones | flow/run.py STA_TCL (`estimate_parasitics -global_routing`) | an extraction of the routed block (OpenRCX with the kit's rules) and its check against the spec's per-layer RC are not written yet |
| gates missing a side or a kind of case | the review's list: the shifter template judge's terms, template._check's grid terms, the row generator's self-check terms, the shifter check_nets 0.18 pair, post.py's self-checks, Liberty regeneration terms (fall_power, per-state leakage, shifter leakage_pg, voltage_map), the double-height check at -5 nm, no-kit-copy beyond exact copies | not reached in the session (the top ten came first) |
| gates without a test that removes or garbles their input | LVS (no cross-reference), DRC judge_run variants, no-kit-copy (dbu mismatch, missing cell), regress.compare_libs, compare_ls_views, indep.read_raw, bench.convert, the functional check (compile failure, no vectors), nldm.leakage (wrong count), read_lef | not reached in the session; done: judge_route, judge_access, judge_netlist, the LVS log without its match line, mc.judge, measure_wave, judge_limits, parse_sdc, make_tracks, check_settings' files |
| paths that can read a failure as a pass, a zero or a skip | views/pinaccess.py (pins on higher layers skipped), flow/pathsim.py (unmatched lines dropped), views/lef.py (unknown statements ignored), layout/lcgen.py (Region.__iadd__ patched process-wide), kit.py (kit version unchecked) | not reached in the session; done: in views/liberty.py a missing cell_leakage_power, output_signal_level, cell.yaml or layout (each named, never read as a default) |
| a largest or least value without a both-orders test | flow/pathsim.py (pick of max or min state), the extraction gate's largest relative error | not reached in the session; done: STA worst slack, pin capacitance, the unconditional arc, judge_route's count, judge_access's worst, range_faults' least end |
| checks over several items without a one-item case | the shifter-context DRC top (a fault in one of its placements) | not reached in the session; done: the sign-off verdict, the block's gates, the build's stages, the two LVS verdict terms one at a time, a function failure at ss alone, one placement of the abutment array |

