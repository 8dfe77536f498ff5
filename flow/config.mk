# OpenROAD flow settings of firdac_digital on ihp-sg13g2
export DESIGN_NAME = firdac_digital
export DESIGN_NICKNAME = firdac_digital
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FIRDAC_ROOT)/rtl/firdac_digital_pkg.sv $(FIRDAC_ROOT)/rtl/firdac_sr.sv \
                      $(FIRDAC_ROOT)/rtl/firdac_reset_sync.sv $(FIRDAC_ROOT)/rtl/firdac_chop.sv \
                      $(FIRDAC_ROOT)/rtl/firdac_loop_logic.sv $(FIRDAC_ROOT)/rtl/firdac_decimator.sv \
                      $(FIRDAC_ROOT)/rtl/firdac_digital.sv
export SDC_FILE = $(FIRDAC_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# both library corners repaired and reported
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# The power ring needs a core of 100 um or more and 20 um between core and die.
export DIE_AREA = 0 0 210 210
export CORE_AREA = 20 20 190 190
export PLACE_DENSITY = 0.55

# routing tracks on the cells' grid
export MAKE_TRACKS = $(FIRDAC_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(FIRDAC_ROOT)/flow/fastroute.tcl

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill cells only, no decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
export OR_SEED = 1

export POST_FINAL_REPORT_TCL = $(FIRDAC_ROOT)/flow/report.tcl
