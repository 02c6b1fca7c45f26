# Itera-Guard: a radiation-hardened cell library for IHP SG13G2

Cells for the digital side of a detector read-out ASIC on the open IHP SG13G2 kit
(`$PDK_ROOT/ihp-sg13g2`): generated in Python around LibreCell's `lclayout`, finished in
`klayout.db`, signed off with the kit's own KLayout DRC and LVS, extracted with Magic (every coupling
capacitance, cross-checked against klayout-pex), characterised
with ngspice and routed in a real OpenROAD block. The library so far: `INV_X1`, `XOR2_X1`, `FA_X1`, `TAP`, and the
double-height level shifters `LS_DIODE_X1` (the diode-limited up-converter of "An Ultra-Low Voltage and Low-Energy Level Shifter in 28 nm UTBB-FDSOI", Sec. II)
and `LS_DIODE_NOTD_X1` (the same without its top diodes, that paper's comparison, Sec. II-A, Fig. 3).

## Set-up and use (two commands on a fresh machine)

    make lib     # build the library: venv + pinned packages, generate, sign off, characterise, write views,
                 # route the block
    make test    # run every test and gate (runs `make lib` first)
    make bench   # benchmark, not a gate: generation seconds per cell on one core, widths vs targets
    make bench-ci     # benchmark: CI's cost stage by stage, slowest tests, cost per cell, projection
    make bench-steps  # benchmark: the shifter benches' time steps against finer references
    make sweep   # after a change to a shifter, INV_X1, the bench or the models: the five-corner sweep

`make lib` needs the kit (`PDK_ROOT`, default `/opt/pdk`) and the tools of the `chip` machine
(KLayout, Magic, ngspice, iverilog, Yosys, OpenROAD/OpenSTA, OpenROAD-flow-scripts in `FLOW_HOME`,
default `/opt/orfs/flow`). `.ci/run` installs any missing Debian package (klayout, magic, ngspice,
iverilog, yosys, tcl, python3-venv), then runs `make test` and prints `GAPS.md`. A missing or unknown
kit stops every run with one `nokit: ...` message.

Python packages are pinned in `requirements.txt` and installed from PyPI into `.venv`:
`lclayout==0.0.18` (LibreCell layout; pulls `klayout==0.30.12`, `z3-solver`, `pysmt`, `networkx`,
`scipy`, `liberty-parser`), `pytest`, `pytest-xdist`, `PyYAML`, `numpy`, `pandas`, `docopt` (the last
three for the kit's `run_drc.py`/`run_lvs.py`), `matplotlib` (the shifters' plot). No package named in the brief was unavailable, so
none is replaced.

## Versions and where they come from

- Python packages: `requirements.txt` (PyPI, pinned; `pip freeze` of the working venv).
- Tools: the `chip` machine's KLayout 0.30.8 binary (used by the kit's `run_drc.py`/`run_lvs.py`;
  our own code uses the pinned `klayout==0.30.12` module), Magic 8.3, klayout-pex 0.6.12 (PyPI, its own
  venv `.venv-kpex` on Debian's `/usr/bin/python3`, >= 3.12; `requirements-kpex.txt`), ngspice 45, OpenROAD 26Q2,
  OpenSTA 3.1, Yosys 0.69, Icarus Verilog 13, IHP SG13G2 kit 0.3.0 in `$PDK_ROOT`.
- lclayout is driven through its API and patched from `src/itera_guard/layout/lcgen.py`, never copied:
  NMOS/PMOS decided from the kit device name; notch filling made to work with klayout 0.30; I/O nets
  routed as internal nets (its virtual pin passed split outputs); its weak taps replaced by the
  template's rings. Its placer orders by object identity, so each cell's placement is pinned in
  `cells/<cell>/placement.json` (written on the first generation of a new cell, then committed).

## Conventions worth knowing

- `make lib` writes views to `build/lib` and reports to `build/reports`; `make views` copies them to
  `lib/` and `reports/` for a commit. The tests compare the committed files with the regenerated ones
  (LEF byte for byte, Liberty within 1 % or 0.5 ps).
- The shifters' five-corner acceptance sweep is `make sweep` (after a change to a shifter, INV_X1, the
  bench or the kit's models): it writes `reports/ls_sweep.csv` with the sha256 of each input it ran on.
  `make lib` does not rerun the grid: it fails while a digest differs from the rebuilt cells, and
  re-simulates a fixed list of the committed rows (each corner's lowest working VddL and one step
  below, tt 300 mV) within 1 % (`src/itera_guard/shifters/recheck.py`).
- TAP has no devices: the kit LVS drops a circuit without devices, so TAP is LVS-checked inside the
  TAP | INV_X1 | TAP row (and in the routed block), where a TAP shorting VDD to VSS fails.
- The block (`flow/block/ig_spine.v`) is a slice of the hit-sum logic that uses every row cell: a 7:3
  counter of FA_X1, an XOR2_X1 parity tree cross-checking it, INV_X1 on the active-low hits. It has no
  flip-flops yet: its I/O paths are timed against a virtual clock. Yosys/ABC cannot map onto INV_X1 +
  XOR2_X1 + FA_X1 (the single-output cells are linear, not a complete basis; FA_X1 has two outputs),
  so the block's Verilog instantiates each cell by name, and the flow counts them from that file.

## What CI costs (issue 15)

`make bench-ci` (bench/ci_budget.py; a benchmark, not a test) runs each build stage from a fresh `build/`
and then the tests, and prints wall and CPU seconds per stage (CPU of the process tree, and of every
tool run attributed to a cell: `itera_guard.cost`, the ledger the tool runners write when `IG_COST_LOG`
is set), the 20 slowest tests, each cell's tool time and a projection to 30 row cells, 4 shifters and
3 corners (bench/budget.yaml: targets, and how each stage grows).

| run (`make bench-ci`) | commit | build + tests wall | CPU (core-min) | shifters stage | tests |
|---|---|---:|---:|---:|---:|
| before, 8 cores (other jobs on the machine during the stages after `shifters`) | 8f9d30e (a4b706c + the ledger) | 63.8 min | 316.1 | 1061 s | 1274 s |
| after, 8 cores (2 tests failed there; fixed in the next commit) | f5f588c | 19.7 min | 92.1 | 76 s | 296 s |
| after, 2 cores (`taskset -c 2,3 make bench-ci JOBS=2`, a 2-core CI run on cores 0 and 1 at the same time; 1 test failed there: kpex's net numbering, fixed two commits later) | f11f000 | 49.6 min | 91.2 | 203 s | 857 s |
| 8 cores, the row cells' re-simulation stepped by truncation-error control | 90dc00e | 20.3 min | 92.0 | 85 s | 385 s |

`make bench-ci` runs the stages one at a time; the build itself runs lef and block beside lslib and
verify (below), so `.ci/run` is shorter than the sum of the stages. `.ci/run` on a clean clone with an
empty HOME (`env -i PATH="$PATH" HOME="$(mktemp -d)" PDK_ROOT="$PDK_ROOT" bash .ci/run`):
15 min 32 s on 8 cores at b0a61b8 (962 tests passed; target 20 min, bench/budget.yaml) and 39 min 32 s
under `taskset -c 0,1` (JOBS=2) at d5dd945 (864 tests passed; target 90 min), the venvs' set-up
included.

The cost of a cell (`make bench-ci` at 90dc00e, 8 cores): a row cell's tool runs 8.9 core-minutes on
average (the row cells' characterisation 1021 s of CPU and their Liberty re-simulation 406 s,
FA_X1 nearly all of both), a shifter's 16.2 (its sweep rows, acceptance points, independent check, Liberty files
and tests). Projection to 30 row cells, 4 shifters and 3 corners: 1090 core-minutes (about 241 min on
8 cores at that run's parallel use, at least 545 on 2). The projection and the targets not met are rows
of GAPS.md.

What moved the figures:
- ngspice's truncation-error control. Its default charge tolerance (1e-14 C) is ~10x a node's whole
  swing here, so it never acted and the largest step alone placed every time point. With `chgtol`
  1e-18 C the control places them (dense on the edges, sparse in the 10 us holds). `make bench-steps`
  (at f11f000) against uniform-step references: the conversion bench within 0.35 % of a 62.5 ps step at
  1/7 of the old 0.25 ns step's CPU (27 s against 182 s at four points), which was up to 5.4 % off; the
  level-shifter Liberty's re-simulation bench within 0.25 % of its old 0.05 ns step at 1/5 of its CPU.
  The sweep's independent check within 0.16 % of a 62.5 ps step at 0.3 of its old step's CPU. The
  level-shifter NLDM runs once per input transition (before: twice, the second with 0.25 ns
  breakpoints); its tables moved by at most 0.5 %.
- The row cells' Liberty re-simulation (verify/resim.py) the same way: largest step window/500, at
  most 50 ps, chgtol 1e-18 C, trtol 1. `make bench-steps` part resim at 90dc00e, 24 points (six gate
  points on each of four arcs of INV_X1, XOR2_X1 and FA_X1) against a reference ten times finer than
  the old steps: every figure within 0.43 % (INV_X1's fall energy at 2 ns and 0.15 pF), 26 s of CPU;
  the old steps (window/2000, at most 10 ps) within 0.17 % in 54 s. FA_X1's gate went from 870 to 400 s
  of CPU. Its limits (3 % energy, 5 % delay) are unchanged.
- The row cells' NLDM runs keep their steps: a trial of the same control on two of FA_X1's runs (a
  script outside the repository, against a step ten times finer) moved the 20-80 % transitions by
  1.6-5.5 % where the kept steps are within 0.8 %.
- The column generator's router keeps its congestion counts as routes are taken and given up (and
  builds its conflict table in numpy): the same bytes (tests/test_template.py rebuilds every cell and
  compares), FA_X1 in 40 s on one core (`taskset -c 2 python -m itera_guard.layout.build --out
  build/bench FA_X1` at d5dd945) instead of about 147 s; the layout stage no longer holds the build.
- lef and block run in a process of their own beside lslib and verify (`python -m itera_guard.build
  --jobs 8 --stages lslib,verify,lef,block` with d5dd945's build.py: 245 s against 367 s one after
  the other).
- kpex's internal nets numbered, and Magic's capacitors written, in one fixed order: both tools write
  the same netlist in an order that differs from run to run, which the time-step control turned into
  last-digit differences between builds (the committed reports are compared byte for byte).
- The five-corner sweep moved to `make sweep` (digests; the build re-simulates a fixed list of its rows).
- The tests read the build's block run, signoff verdicts, layouts and Monte Carlo batch instead of
  running them again (the template test rebuilds each cell once, as a test of its own, to compare the
  bytes); module fixtures that simulate run on one worker, and the modules with the longest such
  chains are collected first (tests/conftest.py).
- Not done: shared start-up of the kit DRC runs (the tests' kit DRC and LVS runs: 561 of their 1891 s
  of CPU at f5f588c, each run's start-up a part of it), and cheaper characterisation of the row cells,
  which is what the projection is made of (GAPS.md).

## Which generator makes which cell, and why

| cell | generator | why |
|---|---|---|
| INV_X1 | lclayout (`layout/lcgen.py` + `post.py`), pinned placement | the spine's path; lclayout places and routes a two-transistor cell on Metal1 in about a second |
| TAP | klayout.db (`layout/tap.py`) | no devices: template frame plus a tie |
| XOR2_X1, FA_X1 (and every multi-stage row cell to come) | klayout.db column generator (`layout/row.py` + router `layout/mroute.py`) | measured with lclayout 0.0.18 (issue 6): XOR2 routed only with its SMT placer at 14 sites, HA/FA were given up by its Metal1+poly router, its Euler placer never finished FA; the column generator makes XOR2_X1 in 8 sites (3 s) and FA_X1 in 19 sites (40 s) on one core (`taskset -c 2 python -m itera_guard.layout.build --out build/bench <cell>` at d5dd945; `make bench` prints the same on core 0) |
| LS_DIODE_X1, LS_DIODE_NOTD_X1 | klayout.db double-height generator (`layout/ls.py`, `route.py`) | two supplies, two rows |

The column generator reads the cell's CDL (every device and size) and a two-line recipe in `cell.yaml`:
the NMOS row and the PMOS row, device names per shared diffusion, left to right; the k-th gate of one row
stands over the k-th gate of the other as one poly column (so the rows give gates of the same nets in the
same order, as a complementary cell's Euler paths do). Columns are placed by the kit rules, not on a
track grid (contacted gate pitch 0.51 um, series nodes 0.48 um, a diffusion break 1.02 um); every
source/drain column gets as many contacts as fit its diffusion; Activ runs Act.c past every gate. The
router is a negotiated-congestion (PathFinder) maze router over Metal1 (both ways) and Metal2 (both
ways, cheaper on its vertical tracks) whose every element is drawn as in the GDS and checked against
M1.b/M2.b/V1.b to every other net, so a route it accepts is spacing-clean; gate contacts go where the
route lands in the channel; every pin stays on Metal1 and is routed to `min_access_points` Via1 spots
on Metal2 tracks whose Metal2 the cell keeps free (the LEF OBS never covers them). Where the router
cannot finish, the generator adds one site where the nets fought (at most three) and tries again; all
limits are counts, so a run is repeatable. The generator then proves its own output (no two nets on
Metal1/Metal2/Via1 closer than the rule, every piece above its minimum area) before the kit DRC and LVS
see it. `IG_ROW_DEBUG=<file.gds>` writes what a failed route drew.

## Extraction: which path and why

Every figure of the library (the Liberty tables, the shifters' sweep and floors, the comparison with the
kit, the block's path check) is simulated on one netlist per cell: **Magic's C-only extraction with
every coupling capacitance, no R** (`signoff/pex.py` -> `build/pex/<cell>/<cell>.pex.spice`).

- Why C-only: Magic's R flow (`extresist`) replaces each internal net by a resistor network that keeps
  only its capacitance to VSS: it dropped every coupling between two internal nets (LS_DIODE_X1 at
  commit 968f51e: 59 couplings in the `.ext`, none between two internal nets in the R netlist), and with
  them the latch nodes' Miller load (LS_DIODE_X1 at 300 mV tt in `reports/ls_sweep.csv`: tpHL 120 ns at
  968f51e on the R netlist, 174 ns at fc363b7 with the couplings).
  `ext2spice cthresh 0` keeps them all, and `pex.extract` proves it on every run: each `cap` line of
  Magic's `.ext` must stand in the netlist with its value (0.2 % or 1 aF).
- What leaving R out costs, measured by a path that has R (klayout-pex 2.5D with and without its
  resistor networks, the same capacitances; `PYTHONPATH=src .venv/bin/python bench/r_cost.py --ls` on
  the build of commit fc363b7): FA_X1, four arcs at 0.08 ns and 0.002 / 0.03 pF, every delay and transition 0.4-1.8 % faster without R (cell_rise +0.75..+1.39 %,
  cell_fall +0.37..+0.74 %, transitions +0.54..+1.75 %); LS_DIODE_X1 at 300 mV tt: delays and energy
  within 0.01 %. Other input transitions and corners were not run; at these points leaving R out makes
  FA_X1 up to 1.8 % optimistic.
- No fall-back: a Magic run that crashes, exits non-zero, prints an error or writes no complete netlist
  stops the build. Every netlist's first line states what it holds
  (`* itera_guard extraction: engine=magic-c couplings=all resistance=none`); `pex.check_claim` fails a
  netlist whose content contradicts it (resistors claimed and missing, or present and not claimed), and
  the Liberty comments, `reports/cells_vs_kit.md` and `reports/ls_diode.md` take their words from it.
- The same path for both sides of `reports/cells_vs_kit.md`: each kit cell goes through the same Magic
  flow (`pex.extract_cell`) and the same gate as ours.
- A second, different path and a gate between the two: every cell with devices, ours and the kit cells
  of the comparison, is also extracted by **klayout-pex** (`kpex`, PyPI `klayout-pex==0.6.12`, 2.5D
  engine, C only, every coupling; `signoff/kpex.py`; a venv of its own, `.venv-kpex`, on Debian's
  Python 3.13, pinned in `requirements-kpex.txt`). `signoff/netcmp.py` pairs the two netlists' nets by
  connectivity (devices with model, W and L; never by name) and compares every net's total capacitance
  and every coupling above a floor, within `tech/extraction.yaml`, each limit with its reason ->
  `build/signoff/extraction/<cell>.json`, `build/kit/extraction/<cell>.json`.
- What the gate shows (`make lib` at commit fc363b7, `reports/extraction.md`): both engines find the same devices on the same nets and the same
  couplings above 0.05 fF on every cell, but their capacitance models differ: klayout-pex gives 13-41 %
  less total capacitance on the signal nets above 0.4 fF and down to 0.52 of Magic's value on couplings
  between two internal nets. No field solver is installed here to say which is closer; Magic's, the
  larger, is the one the figures use. The limits of `tech/extraction.yaml` are therefore wide (45 % a
  net, 50 % a coupling): they catch a lost or invented coupling, a different circuit, a net doubled or
  halved, not an error inside the engines' spread.
- The independent checks (`itera_guard.verify`) simulate both netlists: the Magic one within their own
  tight limits (the bench, stimulus, step and measurement are theirs, the extraction is shared and gated
  as above), and the klayout-pex one within `figures` of `tech/extraction.yaml`: the row cells' Liberty
  within 12 % (the engines' spread there is 9.4 % at most, and the Liberty made from the R+C netlists that
  lost the couplings, kept as `tests/cases/ig13_rc_968f51e.lib`, is 13-25 % off and fails); the
  shifters' delays and energy only reported, not judged (they move 17-51 % between the engines, a row
  of GAPS.md), their works/fails, static power, pin capacitance and leakage judged.

## Liberty and Verilog of multi-input cells

- Every input to every output. An input whose effect on an output depends on the other inputs gets one
  arc per sensitising state of the other inputs, with `when` and a matching `sdf_cond`, each positive or
  negative unate: XOR2_X1 A->Y (B=0 positive, B=1 negative), FA_X1 A/B/CI->S (four states) and
  A/B/CI->CO (two states, both positive, whose delays differ by up to 17 % for A, 6 % for CI and 2 % for B
  over the table). Beside them one arc without a
  condition holds the worst value of its states entry by entry (what STA uses with no case analysis).
- NLDM delay, transition and internal power per arc; input capacitance per pin (the largest over its
  arcs); leakage per input state with `when`, `cell_leakage_power` their mean. The energy window of
  internal power is stated in the Liberty header (a floating stack node in XOR2 leaks long after the
  output settles).
- `max_capacitance` and `max_transition` never pass the characterised range (a gate on writing).
- Verilog `specify`: `if (<sdf_cond>)` paths and an `ifnone` path with the worst case, delays from the
  Liberty at 0.08 ns / 0.005 pF.
- The re-simulation check (`verify/resim.py`, its own `.meas` decks `verify/decks/arc_check.sp` and
  `leak_check.sp`) re-simulates arcs of each cell with the other inputs set from the arc's `when`; the
  build's `verify` stage (`verify/gate.py`) runs it over every arc of every row cell at the four corners,
  the middle and the capacitance point of each table, every input's capacitance and every leakage state,
  and over the 0.40 V level-shifter file, twice: on the generator's Magic netlist within its own limits
  (5 % or 2 ps for delays; `liberty_magic.json`) and on the second extraction (klayout-pex, `build/kpex`)
  within the engines' spread of `tech/extraction.yaml` (`liberty_kpex.json`). Planted faults (a wrong
  `when`, a halved entry, swapped rise/fall, min written for max) each fail it.

## Level shifters (double height, two supplies)

- One source of truth per shifter: `cells/<cell>/<cell>.cdl` holds every device and size (one comment
  line per device: the paper's device, its role, why its W and L); `cell.yaml` holds only the layout
  recipe (which devices share a diffusion in which band, which terminals line up) and the claims.
- `src/itera_guard/layout/ls.py` draws the cell in klayout.db from those two: the double-height template
  of `tech/template.yaml` (VSS on both outer rails, VddH on the shared middle rail, VddL on a Metal3 strap,
  the VddL PMOS in a NWell of its own NW.b1 from every VddH NWell), every contact column and gate on a
  Metal2 track (`layout/devices.py`), gate contacts next to their diffusion or in the channel, and the
  nets routed on Metal2/Metal3 by a small grid router (`layout/route.py`) whose grid only allows
  rule-clean wires. A changed W, L or finger count rebuilds a clean cell (`tests/cases/LS_DIODE_X1_sizing2.cdl`).
- Sign-off: the shifter judge of the template, kit DRC in every context (`signoff/arrays.ls_top`: between
  TAP columns, abutted by INV_X1 and TAP in N/FN/S/FS, under and over rows of row cells, two shifters
  side by side), kit LVS with VddL and VddH distinct, extraction (Magic C-only with every coupling; klayout-pex
  and the extraction gate beside it).
- `src/itera_guard/shifters/` (the `shifters` stage of `make lib`), all on the extracted netlists:
  - `bench.py`: the conversion bench. A: 1 MHz 50 % square wave from 0 to VddL with 10 ns edges, after a
    10 us hold in each input state; load: the extracted INV_X1 on a VddH supply of its own. **Works**: Y
    within 10 % of the right rail, in the right sense, inside each half period, on the first edge after
    each hold and on three cycles after them. Delays 50 % of VddL to 50 % of VddH (last cycle); energy per
    transition over the last two whole periods / 4 (the shifter alone and with its load); static power the
    mean of the settled A=0 and A=1 states. ngspice `.meas`; ngspice's truncation-error control places
    the time points (charge tolerance 1e-18 C, trtol 0.5, largest step 2.5 ns; `make bench-steps`
    compares it with a uniform 62.5 ps step, a test holds it within 0.5 % of a run with every limit halved).
  - `sweep.py`: the acceptance sweep, every shifter at tt, ss, ff, sf, fs (VddH 1.2 V, 27 C as the paper)
    and VddL 50 ... 600 mV in 50 mV steps (the issue's 50 ... 500 mV, plus 550 and 600 mV where the shifter
    without top diodes starts to work) -> `reports/ls_sweep.csv` (cell, corner, vddl_mv, works, tplh_ns,
    tphl_ns, e_ls_fj, e_total_fj, pstat_nw), the lowest working VddL (from which every higher point works)
    and the issue's goals (GAPS.md holds a row for exactly those not met; a test reads both). The grid is
    `make sweep`; this stage checks the committed table against the rebuilt cells (`recheck.py`: digests,
    and each corner's lowest working point, one step below and tt 300 mV re-simulated within 1 %).
  - `itera_guard.verify.ls_sweep` (run by this stage): the sweep's check, written apart from the bench
    (its own deck, the waveform read in numpy): at tt the lowest working point, one step below, 300 and
    400 mV of each shifter, on the sweep's own Magic netlists (works/fails agree, every figure within 5 %)
    and on the klayout-pex netlists (`tech/extraction.yaml`: points 100 mV or more from the sweep's floor,
    works/fails agree, figures within the engines' spread).
  - `mc.py`: Monte Carlo on-current spread of the input NMOS (M1, the paper's input device, and M11) with
    `mos_tt_mismatch`, N = 500, seed 7: sigma/mu of Ion against (exp((sigmaVth/(n Vt))^2) - 1)^0.5, n the
    local sub-threshold slope of the same batch; within 20 %.
  - `accept.py`: the cell's claims (`cell.yaml`): tt 0.40 V and the claimed floor, ss 0.40 V hot and cold at
    the library's corners must convert, and the claimed floor may not lie below the sweep's.
  - `report.py`: `reports/ls_diode.md` (tables, the paper's figures beside ours as references, the goals,
    the independent check, the Monte Carlo) and `reports/ls_diode.png` (matplotlib, from the CSV).
- Liberty and Verilog (`char/ls_nldm.py`, `char/ls_library.py`, the `lslib` stage): one level-shifter Liberty
  file per stated VddL at the library's typical corner (mos_tt, VddH 1.20 V, 25 C), holding every shifter
  that converts there (checked on the bench first; a cell that does not is refused):
  `lib/ig13_ls_typ_1p20V_0p40V_25C.lib` and `..._0p30V_...` (LS_DIODE_X1), `..._0p60V_...` (both; the
  shifter without top diodes converts only from 0.60 V at tt). NLDM delay, transition and internal energy A->Y
  over input transition (0.1 ... 20 ns, 20-80 % of VddL) and load, pin capacitance, leakage per state and
  supply; `voltage_map` and `pg_pin` VddL/VddH/VSS, `is_level_shifter`, `level_shifter_type : LH`, on A
  `level_shifter_data_pin`, `input_signal_level` and `related_power_pin` VddL, on Y `related_power_pin`
  VddH. Periodic edges after one settling period (at 0.40 V the first edge after a long hold is 3 %
  slower rising and 10 % slower falling: the acceptance table of `reports/ls_diode.md`). `lib/ig13_ls.v`: both shifters' models, delays from the 0.40 V file
  (LS_DIODE_X1) and the 0.60 V file (LS_DIODE_NOTD_X1). A second bench (`verify/ls_resim.py`,
  `verify/decks/ls_arc_check.sp`) re-simulates every point of the 0.40 V file in the tests (Magic netlist,
  5 % or 2 ps) and its corners, middle and capacitance point in the `verify` stage (both netlists, as the
  row cells); OpenSTA reads the
  files with `link_design -no_black_boxes` and times a path through the shifter into INV_X1.

## What is where

    library.yaml the library's specification: every cell, view, corner, analysis, block, planted fault and
                 goal figure it is to have (GAPS.md lists each not built; src/itera_guard/libspec.py)
    tech/        template.yaml (the template in numbers), lclayout_sg13g2.py, README (rule table)
    cells/<c>/   cell.yaml (function, pins, generator) and the CDL schematic (a source, never derived from layout)
    src/itera_guard/
      layout/    lclayout driver and patches (lcgen), klayout.db frame, post-processing, TAP, template judge;
                 row/mroute: the column generator and its router for multi-stage row cells;
                 devices/ls/route: the double-height two-supply generator
      shifters/  level-shifter bench, acceptance sweep, Monte Carlo, report
      signoff/   kit DRC and LVS wrappers and judges, abutment arrays, extraction (pex: Magic, kpex:
                 klayout-pex) and the gate between the two (netcmp), no-kit-copy XOR
      char/      ngspice benches (NLDM tables of the single-supply and level-shifter cells)
      verify/    the checks of the views, apart from their generators (a table in its __init__: what each
                 checks and what it shares with the generator): Liberty re-simulation on both
                 extractions and the build's `verify` gate, the shifters' sweep check, regeneration compare,
                 OpenSTA reading, functional check
      views/     CDL, Liberty, Verilog, LEF writers; pin-access judge
      flow/      the OpenROAD block: spec (settings), run (ORFS, openroad), judges, pathsim (worst paths
                 in ngspice), block (run_block)
    flow/        spec.yaml (clock, I/O delays, derates, limits, corner-RC), platform overrides, block
    lib/         committed views: ig13.lef, ig13_typ_1p20V_25C.lib, ig13.v, ig13.cdl; the shifters'
                 ig13_ls_typ_1p20V_0p{40,30,60}V_25C.lib and ig13_ls.v
    reports/     short committed reports (cells_vs_kit.md, block.md, ls_diode.md + ls_diode.png, ls_sweep.csv)
    tests/       test_*.py; cases/ (our inputs); damage.py (the tests' damage helpers, not part of the library)
    bench/       benchmarks (not tests): gen_seconds.py, generation seconds and widths per cell (make bench);
                 ci_budget.py and budget_math.py (make bench-ci), step_check.py (make bench-steps)

Build outputs (GDS, DRC/LVS databases, extracted netlists, flow runs) go to `build/` and are never
committed. Every sign-off judge reads the tool's result file (the kit tools exit 0 on failure) and is
proved by a planted fault in the tests. `GAPS.md` is the one list of what is not met: the figures short
of their targets, every item of `library.yaml` not built yet (a test keeps that table exact), and the
gate review's findings not worked yet.
