# Itera-Guard: a radiation-hardened cell library for IHP SG13G2

Cells for the digital side of a detector read-out ASIC on the open IHP SG13G2 kit
(`$PDK_ROOT/ihp-sg13g2`): generated in Python around LibreCell's `lclayout`, finished in
`klayout.db`, signed off with the kit's own KLayout DRC and LVS, extracted with Magic, characterised
with ngspice and routed in a real OpenROAD block. This issue's library: `INV_X1` and `TAP`.

## Set-up and use (two commands on a fresh machine)

    make lib     # build the library: venv + pinned packages, generate, sign off, write views, route the block
    make test    # run every test and gate (runs `make lib` first)

`make lib` needs the kit (`PDK_ROOT`, default `/opt/pdk`) and the tools of the `chip` machine
(KLayout, Magic, ngspice, iverilog, Yosys, OpenROAD/OpenSTA, OpenROAD-flow-scripts in `FLOW_HOME`,
default `/opt/orfs/flow`). `.ci/run` installs any missing Debian package (klayout, magic, ngspice,
iverilog, yosys, tcl, python3-venv), then runs `make test` and prints `GAPS.md`. A missing or unknown
kit stops every run with one `nokit: ...` message.

Python packages are pinned in `requirements.txt` and installed from PyPI into `.venv`:
`lclayout==0.0.18` (LibreCell layout; pulls `klayout==0.30.12`, `z3-solver`, `pysmt`, `networkx`,
`scipy`, `liberty-parser`), `pytest`, `pytest-xdist`, `PyYAML`, `numpy`, `pandas`, `docopt` (the last
three for the kit's `run_drc.py`/`run_lvs.py`). No package named in the brief was unavailable, so
none is replaced.

## Versions and where they come from

- Python packages: `requirements.txt` (PyPI, pinned; `pip freeze` of the working venv).
- Tools: the `chip` machine's KLayout 0.30.8 binary (used by the kit's `run_drc.py`/`run_lvs.py`;
  our own code uses the pinned `klayout==0.30.12` module), Magic 8.3, ngspice 45, OpenROAD 26Q2,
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
- TAP has no devices: the kit LVS drops a circuit without devices, so TAP is LVS-checked inside the
  TAP | INV_X1 | TAP row (and in the routed block), where a TAP shorting VDD to VSS fails.
- The block has no flip-flops yet: its I/O paths are timed against a virtual clock; Yosys/ABC cannot
  map onto a one-cell library, so the block instantiates INV_X1 directly.

## What is where

    tech/        template.yaml (the template in numbers), lclayout_sg13g2.py, README (rule table)
    cells/<c>/   cell.yaml (function, pins, generator) and the hand-written CDL schematic
    src/itera_guard/
      layout/    lclayout driver and patches (lcgen), klayout.db frame, post-processing, TAP, template judge
      signoff/   kit DRC and LVS wrappers and judges, abutment arrays, Magic extraction, no-kit-copy XOR
      char/      ngspice benches (NLDM tables, independent re-simulation, functional check)
      views/     CDL, Liberty, Verilog, LEF writers; pin-access judge
      flow.py    the OpenROAD block and its judges
    flow/        spec.yaml (clock, I/O delays, derates, limits, corner-RC), platform overrides, block
    lib/         committed views: ig13.lef, ig13_typ_1p20V_25C.lib, ig13.v, ig13.cdl
    reports/     short committed reports
    tests/       test_*.py; cases/ (our inputs), fixtures/ (taken from elsewhere)

Build outputs (GDS, DRC/LVS databases, extracted netlists, flow runs) go to `build/` and are never
committed. Every sign-off judge reads the tool's result file (the kit tools exit 0 on failure) and is
proved by a planted fault in the tests. Figures not yet met are listed in `GAPS.md` only.
