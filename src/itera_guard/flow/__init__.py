"""The IG_SPINE block: OpenROAD-flow-scripts run on the ig13 library, and the sign-off judges.

  spec    flow/spec.yaml (clock, I/O, derates, limits, corner RC), the SDC and setRC.tcl written from
          it, the committed flow settings checked against it, the block's cells (Verilog, row cells)
  run     the run-time platform copy, ORFS, openroad scripts (write_cdl, our STA), sign-off GDS
  pathsim the STA's worst path re-simulated in ngspice, stage by stage
  judges  one gate each, judged from a result file (the kit tools and ORFS exit 0 on many failures):
    route   reports/.../5_route_drc.rpt has no 'violation type:' line and
            logs/.../5_2_route.json detailedroute__route__drc_errors == 0
    access  no DRT-0073 in the logs, every '#stdCellPinNoAp = N' line has N == 0 (and one exists)
    netlist 6_final.def instantiates only library cells: the block Verilog's instances exactly,
            every row cell (INV_X1, XOR2_X1, FA_X1, TAP) at least once, TAPs from tapcell and as
            filler, every row site covered
    timing  our STA (build/flow/sta.txt): setup/hold slack >= 0 at the spec period, worst
            transition/capacitance/fanout within flow/spec.yaml limits, no violation counted
    path    our STA's worst max and min paths re-simulated stage by stage in ngspice on the extracted
            cells (pathsim): each stage within 5 % or 2 ps, the path within 5 %
    drc     kit DRC (full deck, --no_density) on 6_final.gds: 0 items in the merged .lyrdb
    lvs     kit LVS (deep) of 6_final.gds against write_cdl -include_fillers + the cell CDL:
            every circuit pair of the .lvsdb cross-reference matches, log says so
  block   run_block(): flow + judges + verdict.json + reports/block.md

    python -m itera_guard.flow run [--build DIR]   # run_block()
    python -m itera_guard.flow sdc|setrc            # rewrite flow/block/constraint.sdc or setRC.tcl
    python -m itera_guard.flow check                # SDC and flow settings against the spec
"""
from .block import REPORT_MD, block_area, run_block, write_report
from .judges import (PATH_FLOOR, PATH_TOL, compare_path, judge_access, judge_drc, judge_limits, judge_lvs, judge_netlist,
                     judge_path, judge_route, read_def_cells)
from .run import (NUM_CORES, OR_SEED, STOCK, FlowError, prepare_platform, result_dirs, run_orfs, run_sta,
                  signoff_gds, write_block_cdl)
from .spec import (BLOCK_CONFIG, BLOCK_DIR, DESIGN, OVERRIDES, PLATFORM, SDC_FILE, SETRC_FILE, SPEC_FILE,
                   SpecError, block_instances, block_verilog, check_block_cells, check_sdc, check_settings,
                   corner, library_files, load_spec, parse_sdc, row_cells, sdc_text, setrc_text)

__all__ = [n for n in dir() if not n.startswith("_")]
