export DESIGN_NAME     = sar_ctrl
export DESIGN_NICKNAME = sar_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/sar_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/sar_ctrl.sdc

# FLOORPLAN
# Port buffers and the clock tree raise the placed area from 32% to about 44% of the core.
export CORE_UTILIZATION  = 32
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

# CORNERS
# SLOW_LIB_FILES and FAST_LIB_FILES are set by flow/run.sh, which times the same views again.
export CORNERS = slow fast

# Hold is repaired at both corners in one session, so a small margin covers the gap to a
# corner timed alone.
export HOLD_SLACK_MARGIN = 0.1
