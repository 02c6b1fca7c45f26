# Itera-Guard platform settings for ig13 on IHP SG13G2 (our own file; replaces the stock
# config.mk in the run-time platform copy build/flow/platform, built by itera_guard.flow).
# Library files come from the environment set by itera_guard.flow (IG_LEF, IG_LIB, IG_GDS, IG_CDL;
# by default lib/ig13.lef, lib/ig13_typ_1p20V_25C.lib, build/gds/ig13.gds, lib/ig13.cdl).
export PROCESS = ihp-sg13g2

export TECH_LEF = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF = $(IG_LEF)
export LIB_FILES = $(IG_LIB)
export GDS_FILES = $(IG_GDS)
export CDL_FILE = $(IG_CDL)
export GDS_LAYER_MAP = $(PLATFORM_DIR)/sg13g2.map

# TAP is physical only: never mapped by synthesis, placed by tapcell and as the filler.
export DONT_USE_CELLS = TAP
export FILL_CELLS = TAP

# The library has no tie cells and no buffers. The block has no constants, so hilomap never
# instantiates the tie names below (the netlist gate fails if any cell outside the LEF appears);
# ports are not buffered and synthesis inserts no buffers.
export TIEHI_CELL_AND_PORT = IG_NO_TIEHI_CELL Y
export TIELO_CELL_AND_PORT = IG_NO_TIELO_CELL Y
export SKIP_REPAIR_TIE_FANOUT = 1
export SYNTH_INSBUF = 0
export DONT_BUFFER_PORTS = 1
# no buffers to repair timing with: skip the repair steps that need one
export REMOVE_ABC_BUFFERS = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export GPL_TIMING_DRIVEN = 0
export PRE_RESIZE_TCL = $(PLATFORM_DIR)/hooks.tcl
export PRE_CTS_TCL = $(PLATFORM_DIR)/hooks.tcl
export ABC_DRIVER_CELL = INV_X1
export ABC_LOAD_IN_FF = 5.0
export LATCH_MAP_FILE = $(PLATFORM_DIR)/cells_latch.v
export CLKGATE_MAP_FILE = $(PLATFORM_DIR)/cells_clkgate.v

export PLACE_SITE = IgCoreSite
export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl
export IO_PLACER_V = Metal2
export IO_PLACER_H = Metal3

export MIN_ROUTING_LAYER = Metal2
export MAX_ROUTING_LAYER = Metal5
export FASTROUTE_TCL = $(PLATFORM_DIR)/fastroute.tcl

export KLAYOUT_TECH_FILE = $(PLATFORM_DIR)/sg13g2.lyt
export PWR_NETS_VOLTAGES = VDD 1.2
export GND_NETS_VOLTAGES = VSS 0.0
export IR_DROP_LAYER = Metal1
