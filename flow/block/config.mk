# Design config of the IG_SPINE block. Run from a folder under build/flow/ by itera_guard.flow,
# which exports IG_ROOT (the repo), IG_FLOW (build/flow) and the library files IG_LEF/IG_LIB/IG_GDS/IG_CDL.
export DESIGN_NAME = IG_SPINE
export DESIGN_NICKNAME = IG_SPINE
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(IG_FLOW)/platform

export VERILOG_FILES = $(IG_ROOT)/flow/block/ig_spine.v
export SDC_FILE = $(IG_ROOT)/flow/block/constraint.sdc

# Core on the site and track grid: x0 a multiple of 0.48 (Metal2 tracks 0.24+0.48k stay
# cell-relative), y0 a multiple of 4.20 (Metal1/3 tracks 0.21+0.42k, rows flip about them).
export DIE_AREA = 0 0 32.64 33.60
export CORE_AREA = 4.80 4.20 27.84 29.40
export PLACE_DENSITY = 0.60

export NUM_CORES ?= 2
export OR_SEED ?= 42
